//! grosize size: a bounded particle swarm over the sizes of rect4.
//!
//! argmin's particle swarm moves positions in the unit cube of the variables, and
//! each batch of its particles is one pool of ngspice jobs (see `run`). The score
//! of a candidate is its worst normalised margin over the rows that an evaluation
//! bears on, and the search stops on its count of evaluations. The winner is
//! written as a full design file with a `[sized]` table of the run.

pub mod objective;
pub mod run;
pub mod variables;

use std::io::IsTerminal;
use std::path::{Path, PathBuf};
use std::sync::Mutex;
use std::time::Instant;

use anyhow::{anyhow, bail, Context, Result};
use argmin::core::{CostFunction, Error, Executor, PopulationState};
use argmin::solver::particleswarm::{Particle, ParticleSwarm};
use indicatif::{ProgressBar, ProgressStyle};
use rand::rngs::StdRng;
use rand::{Rng, SeedableRng};

use crate::design::{self, Design, Range};
use crate::hand;

/// Points of ALL-S PCE that the hand equations allow each width bound to give up.
const HAND_MARGIN_POINTS: f64 = 3.0;
use objective::Margin;
use run::{Evaluator, Record};

pub struct Options {
    pub design: PathBuf,
    pub evaluations: Option<u32>,
    pub jobs: usize,
    pub out: Option<PathBuf>,
    pub check: bool,
    pub grid: bool,
    pub netlists: Vec<(String, PathBuf)>,
    pub work: PathBuf,
    pub command: String,
}

/// The particle swarm's objective: minus the worst margin.
struct Objective<'a> {
    evaluator: &'a Evaluator,
    progress: &'a Progress,
}

impl CostFunction for Objective<'_> {
    type Param = Vec<f64>;
    type Output = f64;

    fn cost(&self, position: &Vec<f64>) -> Result<f64, Error> {
        Ok(self.bulk_cost(std::slice::from_ref(position))?[0])
    }

    // The swarm hands over a whole generation, which we simulate as one pool
    fn bulk_cost<P>(&self, positions: &[P]) -> Result<Vec<f64>, Error>
    where
        P: std::borrow::Borrow<Vec<f64>> + argmin::core::SyncAlias,
    {
        let positions: Vec<Vec<f64>> = positions.iter().map(|position| position.borrow().clone()).collect();
        let records = self.evaluator.evaluate(&positions)?;
        self.progress.batch(&records);
        Ok(records.iter().map(|record| -record.score).collect())
    }
}

/// Progress bar on a terminal and a line a batch in a log.
struct Progress {
    bar: ProgressBar,
    best: Mutex<Option<Record>>,
    started: Instant,
}

impl Progress {
    fn new(total: u64) -> Progress {
        let bar = if std::io::stderr().is_terminal() { ProgressBar::new(total) } else { ProgressBar::hidden() };
        bar.set_style(ProgressStyle::with_template("{bar:30} {pos}/{len} evaluations  {msg}").expect("a valid template"));
        Progress { bar, best: Mutex::new(None), started: Instant::now() }
    }

    fn batch(&self, records: &[Record]) {
        let mut best = self.best.lock().unwrap();
        for record in records {
            if best.as_ref().is_none_or(|known| record.score > known.score) {
                *best = Some(record.clone());
            }
        }
        let best = best.as_ref().expect("a batch holds a record");
        let binding = best.binding.as_ref().map_or("no row".to_string(), Margin::to_string);
        let message = format!("best {:+.4} ({binding}), evaluation {}", best.score, best.index);
        self.bar.inc(records.len() as u64);
        self.bar.set_message(message.clone());
        if self.bar.is_hidden() {
            let done = records.last().map_or(0, |record| record.index + 1);
            println!("size: {done} evaluations, {:.0} s, {message}", self.started.elapsed().as_secs_f64());
        }
    }
}

pub fn size(options: &Options) -> Result<()> {
    let design = design::load(&options.design)?;
    let Some(table) = design.size.clone() else {
        bail!("{} has no [size] table", options.design.display());
    };
    let root = std::env::current_dir().context("reading the working folder")?;
    let mut bounds = variables::bounds(&table);

    // Hand start and width bounds at the first sizing corner
    let typical = table.corners.first().context("size.corners is empty")?;
    let kit_corner = crate::ngspice::Corner { name: typical.name.clone(), process: typical.process.clone(), temp: typical.temp };
    let length_um = design.block.nmos.length_nm as f64 / 1000.0;
    let kit = hand::kit::measure(&kit_corner, length_um, &options.work.join("kit"))?;
    let target = hand::bridge::Target {
        load_ohm: design.target.load_ohm,
        input_power_min_mw: design.target.input_power_min_mw,
        input_power_max_mw: design.target.input_power_max_mw,
    };
    let designer = hand::bridge::Bounds {
        nmos_width_um: (bounds[0].min, bounds[0].max),
        pmos_width_um: (bounds[1].min, bounds[1].max),
    };
    let (start, narrowed) = hand::bridge::start_and_bounds(&kit, &target, &designer, HAND_MARGIN_POINTS)?;
    bounds[0] = Range { min: narrowed.nmos_width_um.0.max(bounds[0].min), max: narrowed.nmos_width_um.1.min(bounds[0].max) };
    bounds[1] = Range { min: narrowed.pmos_width_um.0.max(bounds[1].min), max: narrowed.pmos_width_um.1.min(bounds[1].max) };
    for (name, range) in variables::NAMES.iter().zip(&bounds).take(2) {
        println!("size: {name} from {:.1} to {:.1} um after the hand equations at {}", range.min, range.max, typical.name);
    }
    let mut hand_start = variables::of_design(&design);
    hand_start.values[0] = start.nmos_width_um;
    hand_start.values[1] = start.pmos_width_um;
    hand_start.values[2] = start.nmos_length_um;
    hand_start.values[3] = start.pmos_length_um;

    let mut evaluator = Evaluator::new(design.clone(), bounds, table.corners.clone(), table.start_corner.name.clone(), &root, &options.work, options.jobs)?;
    evaluator.netlists = options.netlists.clone();
    if !table.corners.iter().any(|corner| corner.name == table.start_corner.name) {
        bail!("size.start_corner {} is not one of size.corners", table.start_corner.name);
    }

    // One evaluation of the design as it stands
    if options.check {
        let own = variables::of_design(&design);
        let position = variables::to_unit(&own, &evaluator.bounds);
        let record = evaluator.evaluate(&[position])?.remove(0);
        report(&record, &evaluator);
        return Ok(());
    }

    let evaluations = options.evaluations.unwrap_or(table.evaluations);
    let swarm = table.swarm as usize;
    if options.grid {
        let positions = grid(evaluations as usize, variables::NAMES.len());
        let progress = Progress::new(positions.len() as u64);
        for batch in positions.chunks(swarm) {
            let records = evaluator.evaluate(batch)?;
            progress.batch(&records);
        }
        progress.bar.finish_and_clear();
        return finish(options, &design, &evaluator, &kit, &typical.name);
    }
    if (evaluations as usize) < 2 * swarm {
        bail!("{evaluations} evaluations are fewer than two generations of {swarm} particles");
    }
    let generations = evaluations as usize / swarm;
    let progress = Progress::new((generations * swarm) as u64);

    // First generation: the hand start, the design's own sizes, then random positions
    let mut rng = StdRng::seed_from_u64(table.seed);
    let mut positions = vec![variables::to_unit(&hand_start, &evaluator.bounds), variables::to_unit(&variables::of_design(&design), &evaluator.bounds)];
    while positions.len() < swarm {
        positions.push((0..variables::NAMES.len()).map(|_| rng.gen_range(0.0..=1.0)).collect());
    }
    let velocities: Vec<Vec<f64>> = (0..swarm).map(|_| (0..variables::NAMES.len()).map(|_| rng.gen_range(-0.2..=0.2)).collect()).collect();
    let objective = Objective { evaluator: &evaluator, progress: &progress };
    let costs = objective.bulk_cost(&positions)?;
    let mut particles: Vec<Particle<Vec<f64>, f64>> =
        positions.into_iter().zip(velocities).zip(costs).map(|((position, velocity), cost)| Particle::new(position, cost, velocity)).collect();
    particles.sort_by(|a, b| a.cost.total_cmp(&b.cost));

    let lower = vec![0.0; variables::NAMES.len()];
    let upper = vec![1.0; variables::NAMES.len()];
    let solver = ParticleSwarm::new((lower, upper), swarm).with_rng_generator(StdRng::seed_from_u64(table.seed.wrapping_add(1)));
    Executor::new(objective, solver)
        .configure(|state: PopulationState<Particle<Vec<f64>, f64>, f64>| state.population(particles).max_iters(generations as u64 - 1))
        .run()
        .map_err(|error| anyhow!("the search stopped: {error}"))?;
    progress.bar.finish_and_clear();
    finish(options, &design, &evaluator, &kit, &typical.name)
}

/// Writes the best candidate of the run as the sized design.
fn finish(options: &Options, design: &Design, evaluator: &Evaluator, kit: &hand::kit::KitFigures, typical: &str) -> Result<()> {
    // Winner
    let records = evaluator.records.lock().unwrap().clone();
    let best = records.iter().filter(|record| record.design.is_some()).max_by(|a, b| a.score.total_cmp(&b.score)).context("no candidate could be built")?;
    report(best, evaluator);
    if !best.note.is_empty() {
        bail!("the best candidate, evaluation {}, has runs that failed: {}", best.index, best.note);
    }
    let cpu_s: f64 = records.iter().map(|record| record.cpu_s).sum();
    let simulated_us: f64 = records.iter().map(|record| record.simulated_us).sum();
    let out = options.out.clone().unwrap_or_else(|| sized_path(&options.design));
    let winner = hand::bridge::Start {
        nmos_width_um: best.sizes.values[0],
        pmos_width_um: best.sizes.values[1],
        nmos_length_um: best.sizes.values[2],
        pmos_length_um: best.sizes.values[3],
    };
    let predicted = hand::bridge::predict(kit, &winner, design.target.load_ohm)?;
    let text = sized_file(&options.design, best, evaluator, &options.command, records.len(), cpu_s, simulated_us, (typical, &predicted))?;
    std::fs::write(&out, text).with_context(|| format!("writing {}", out.display()))?;
    println!("size: {} evaluations, {cpu_s:.0} CPU s of ngspice, {simulated_us:.0} simulated us", records.len());
    println!("wrote {}", out.display());
    Ok(())
}

/// A full grid of two levels, at a quarter and three quarters of each range, over
/// as many variables from the first as `evaluations` allows. The others stay at
/// the middle of their range.
pub fn grid(evaluations: usize, dimensions: usize) -> Vec<Vec<f64>> {
    let mut varied = 0;
    while varied < dimensions && 1usize << (varied + 1) <= evaluations {
        varied += 1;
    }
    (0..1usize << varied)
        .map(|point| (0..dimensions).map(|axis| if axis < varied { if point >> axis & 1 == 1 { 0.75 } else { 0.25 } } else { 0.5 }).collect())
        .collect()
}

/// designs/rect4.toml becomes designs/rect4.sized.toml.
pub fn sized_path(design: &Path) -> PathBuf {
    let stem = design.file_stem().map(|stem| stem.to_string_lossy().into_owned()).unwrap_or_default();
    design.with_file_name(format!("{stem}.sized.toml"))
}

fn report(record: &Record, evaluator: &Evaluator) {
    println!("evaluation {}: worst margin {:+.4}", record.index, record.score);
    for (name, value) in variables::NAMES.iter().zip(record.sizes.values) {
        println!("  {name} = {value:.4}");
    }
    for corner in &evaluator.corners {
        let line: Vec<String> =
            record.margins.iter().filter(|margin| margin.corner == corner.name).map(|margin| format!("{} {:+.4}", margin.row, margin.value)).collect();
        println!("  {}: {}", corner.name, line.join(", "));
    }
    if !record.note.is_empty() {
        println!("  note: {}", record.note);
    }
}

/// The design file with the winner's sizes, and a [sized] table of the run.
#[allow(clippy::too_many_arguments)]
fn sized_file(
    source: &Path,
    best: &Record,
    evaluator: &Evaluator,
    command: &str,
    evaluations: usize,
    cpu_s: f64,
    simulated_us: f64,
    predicted: (&str, &hand::bridge::Prediction),
) -> Result<String> {
    let design: &Design = best.design.as_ref().context("the winner has no design")?;
    let text = std::fs::read_to_string(source).with_context(|| format!("reading {}", source.display()))?;
    let mut table: toml::Table = text.parse().with_context(|| format!("parsing {}", source.display()))?;
    table.remove("sized");
    let microns = |nm: i64| toml::Value::Float(nm as f64 / 1000.0);

    for (key, fet) in [("nmos", &design.block.nmos), ("pmos", &design.block.pmos)] {
        let entry = table.get_mut(key).and_then(toml::Value::as_table_mut).with_context(|| format!("{key} is not a table"))?;
        entry.insert("length_um".into(), microns(fet.length_nm));
        entry.insert("finger_width_um".into(), microns(fet.finger_width_nm));
        entry.insert("fingers".into(), toml::Value::Integer(fet.fingers.into()));
    }
    let network = &design.block.modenet;
    let devices = [
        ("high_select_rail", None, &network.high_select_rail),
        ("high_select_input", None, &network.high_select_input),
        ("low_select_rail", None, &network.low_select_rail),
        ("low_select_input", None, &network.low_select_input),
        ("pmos_diode", None, &network.pmos_diode),
        ("nmos_switch", Some("nmos"), &network.nmos_switch.nmos),
        ("nmos_switch", Some("pmos"), &network.nmos_switch.pmos),
        ("nmos_diode", Some("nmos"), &network.nmos_diode.nmos),
        ("nmos_diode", Some("pmos"), &network.nmos_diode.pmos),
        ("pmos_switch", Some("nmos"), &network.pmos_switch.nmos),
        ("pmos_switch", Some("pmos"), &network.pmos_switch.pmos),
    ];
    let modenet = table.get_mut("modenet").and_then(toml::Value::as_table_mut).context("modenet is not a table")?;
    for (key, half, device) in devices {
        let mut entry = modenet.get_mut(key).and_then(toml::Value::as_table_mut).with_context(|| format!("modenet.{key} is not a table"))?;
        if let Some(half) = half {
            entry = entry.get_mut(half).and_then(toml::Value::as_table_mut).with_context(|| format!("modenet.{key}.{half} is not a table"))?;
        }
        entry.insert("width_um".into(), microns(device.width_nm));
    }

    // The run that made it
    let mut sized = toml::Table::new();
    let round = |value: f64, places: i32| (value * 10f64.powi(places)).round() / 10f64.powi(places);
    sized.insert("command".into(), command.into());
    sized.insert("evaluations".into(), (evaluations as i64).into());
    sized.insert("winner".into(), (best.index as i64).into());
    sized.insert("cpu_s".into(), round(cpu_s, 0).into());
    sized.insert("simulated_us".into(), round(simulated_us, 0).into());
    sized.insert("worst_margin".into(), round(best.score, 4).into());
    if let Some(binding) = &best.binding {
        sized.insert("binding".into(), binding.to_string().into());
    }
    let mut position = toml::Table::new();
    for (name, value) in variables::NAMES.iter().zip(best.sizes.values) {
        position.insert((*name).into(), round(value, 4).into());
    }
    sized.insert("position".into(), position.into());
    let mut netlists = toml::Table::new();
    for cell in ["rect4_mn", "rect4_mp", "modenet"] {
        let from = evaluator.netlists.iter().find(|(name, _)| name == cell).map_or("schematic".to_string(), |(_, path)| path.display().to_string());
        netlists.insert(cell.into(), from.into());
    }
    sized.insert("netlists".into(), netlists.into());
    let mut simulated = toml::Table::new();
    for (corner, figures) in evaluator.corners.iter().zip(&best.figures) {
        let mut entry = toml::Table::new();
        for (name, value) in figures {
            if !name.starts_with("amp_") && !name.starts_with("vout_") {
                entry.insert(name.clone(), round(*value, 4).into());
            }
        }
        for margin in best.margins.iter().filter(|margin| margin.corner == corner.name) {
            entry.insert(format!("margin_{}", margin.row), round(margin.value, 4).into());
        }
        simulated.insert(corner.name.clone(), entry.into());
    }
    sized.insert("simulated".into(), simulated.into());
    let (corner, prediction) = predicted;
    let mut hand_table = toml::Table::new();
    hand_table.insert("corner".into(), corner.into());
    hand_table.insert("pce_alls_0p5mw".into(), round(prediction.pce_alls_0p5mw, 2).into());
    hand_table.insert("pce_alls_1mw".into(), round(prediction.pce_alls_1mw, 2).into());
    hand_table.insert("pce_nspd_2mw".into(), round(prediction.pce_nspd_2mw, 2).into());
    hand_table.insert("pce_ndps_2mw".into(), round(prediction.pce_ndps_2mw, 2).into());
    hand_table.insert("vpeak_2mw".into(), round(prediction.vpeak_2mw_v, 3).into());
    sized.insert("predicted".into(), hand_table.into());
    table.insert("sized".into(), sized.into());

    let body = toml::to_string(&table).context("writing the sized design")?;
    Ok(format!(
        "# Generated by grosize size from {}, with the sizes of the run in [sized].\n# Rerun the sizer to change it.\n\n{body}",
        source.display()
    ))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn the_grid_varies_what_the_count_allows() {
        let points = grid(64, 8);
        assert_eq!(points.len(), 64);
        assert!(points.iter().all(|point| point[6] == 0.5 && point[7] == 0.5));
        assert!(points.iter().any(|point| point[5] == 0.75));
        assert_eq!(grid(65, 8).len(), 64);
        assert_eq!(grid(63, 8).len(), 32);
        assert_eq!(grid(1000, 8).len(), 256);
        assert_eq!(grid(1, 8), vec![vec![0.5; 8]]);
    }

    #[test]
    fn sized_files_sit_beside_their_design() {
        assert_eq!(sized_path(Path::new("designs/rect4.toml")), PathBuf::from("designs/rect4.sized.toml"));
    }
}
