//! Evaluations: candidates to netlists, ngspice runs over the corners, margins.
//!
//! A batch of candidates is simulated as one pool of jobs, a job being one
//! candidate at one corner, so that the cores stay busy across candidates. Each
//! job runs the held steady states of the size bench and the DC points of the
//! draw bench in one folder. A job starts its searches from the amplitudes and
//! held VOUT that the nearest earlier candidate found at the same corner.

use std::collections::BTreeMap;
use std::fs;
use std::path::{Path, PathBuf};
use std::sync::atomic::{AtomicUsize, Ordering};
use std::sync::Mutex;

use anyhow::{Context, Result};

use super::objective::{self, Margin, Row, FAILED};
use super::variables::{self, Sizes};
use crate::design::{Corner, Design, Range};
use crate::ngspice;

/// Tasks of the size bench, as it names them.
pub const TASKS: [&str; 4] = ["alls_1mw", "alls_0p5mw", "nspd_2mw", "ndps_2mw"];

/// Figures that the two benches print and the sizer reads.
const PREFIXES: [&str; 12] =
    ["pce_", "vpeak_", "amp_", "vout_", "failed_", "start_", "size_runs", "size_sim_us", "i_mode_ua", "decode_errors", "draw_", "decode_"];

/// Figures and CPU seconds of one candidate at one corner.
type JobResult = Result<(BTreeMap<String, f64>, f64)>;

/// Score of a candidate that cannot be built, below any simulated one.
pub const UNBUILDABLE: f64 = 2.0 * FAILED;

/// One evaluated candidate.
#[derive(Clone, Debug)]
pub struct Record {
    pub index: usize,
    pub position: Vec<f64>,
    pub sizes: Sizes,
    pub design: Option<Design>,
    /// Figures of each corner, in the order of the corners.
    pub figures: Vec<BTreeMap<String, f64>>,
    pub margins: Vec<Margin>,
    pub score: f64,
    pub binding: Option<Margin>,
    pub cpu_s: f64,
    pub simulated_us: f64,
    pub note: String,
}

pub struct Evaluator {
    pub base: Design,
    pub bounds: [Range; 8],
    pub rows: Vec<Row>,
    supplies: BTreeMap<String, f64>,
    pub corners: Vec<Corner>,
    pub start_corner: String,
    pub root: PathBuf,
    pub work: PathBuf,
    pub jobs: usize,
    /// Cells whose netlist comes from a file rather than from the candidate.
    pub netlists: Vec<(String, PathBuf)>,
    size_deck: String,
    draw_deck: String,
    pub records: Mutex<Vec<Record>>,
}

impl Evaluator {
    pub fn new(base: Design, bounds: [Range; 8], corners: Vec<Corner>, start_corner: String, root: &Path, work: &Path, jobs: usize) -> Result<Evaluator> {
        fs::create_dir_all(work).with_context(|| format!("creating {}", work.display()))?;
        let work = &fs::canonicalize(work).with_context(|| format!("resolving {}", work.display()))?;
        let rows = objective::rows(&base.limits)?;
        let supplies = objective::supplies(&base.limits)?;
        for corner in &corners {
            if !supplies.contains_key(&corner.name) {
                anyhow::bail!("{} gives no vdd for corner {}", base.limits.display(), corner.name);
            }
        }
        let read = |path: &str| fs::read_to_string(root.join(path)).with_context(|| format!("reading {path}"));
        Ok(Evaluator {
            base,
            bounds,
            rows,
            supplies,
            corners,
            start_corner,
            root: root.to_path_buf(),
            work: work.to_path_buf(),
            jobs: jobs.max(1),
            netlists: Vec::new(),
            size_deck: read("benches/size.sp")?,
            draw_deck: read("benches/draw.sp")?,
            records: Mutex::new(Vec::new()),
        })
    }

    /// Evaluates the candidates at every corner and returns their records in order.
    pub fn evaluate(&self, positions: &[Vec<f64>]) -> Result<Vec<Record>> {
        let first = self.records.lock().unwrap().len();

        // Candidates and their netlists
        let mut records = Vec::new();
        for (offset, position) in positions.iter().enumerate() {
            let index = first + offset;
            let sizes = variables::from_unit(position, &self.bounds)?;
            let mut record = Record {
                index,
                position: position.clone(),
                sizes: sizes.clone(),
                design: None,
                figures: vec![BTreeMap::new(); self.corners.len()],
                margins: Vec::new(),
                score: UNBUILDABLE,
                binding: None,
                cpu_s: 0.0,
                simulated_us: 0.0,
                note: String::new(),
            };
            match variables::apply(&self.base, &sizes) {
                Ok(design) => {
                    let folder = self.folder(index).join("cells");
                    write_netlists(&design, &folder)?;
                    record.design = Some(design);
                }
                Err(error) => record.note = format!("{error:#}"),
            }
            records.push(record);
        }

        // Jobs of every buildable candidate at every corner. The start corner's jobs
        // go first, since its start from 0 V makes them the longest and a batch
        // waits for its last job.
        let mut jobs: Vec<(usize, usize)> = records
            .iter()
            .enumerate()
            .filter(|(_, record)| record.design.is_some())
            .flat_map(|(place, _)| (0..self.corners.len()).map(move |corner| (place, corner)))
            .collect();
        jobs.sort_by_key(|&(_, corner)| self.corners[corner].name != self.start_corner);
        let starts: Vec<Vec<BTreeMap<String, f64>>> = records.iter().map(|record| self.warm_starts(&record.position)).collect();
        let next = AtomicUsize::new(0);
        let results: Mutex<Vec<(usize, usize, JobResult)>> = Mutex::new(Vec::new());
        std::thread::scope(|scope| {
            for _ in 0..self.jobs.min(jobs.len()) {
                scope.spawn(|| loop {
                    let taken = next.fetch_add(1, Ordering::SeqCst);
                    let Some(&(place, corner)) = jobs.get(taken) else { break };
                    let result = self.run_job(records[place].index, corner, &starts[place][corner]);
                    results.lock().unwrap().push((place, corner, result));
                });
            }
        });

        // Margins. A batch in which every run failed points at the set-up, not at the candidates.
        let results = results.into_inner().unwrap();
        if !results.is_empty() && results.iter().all(|(_, _, result)| result.is_err()) {
            let (_, _, first) = &results[0];
            if let Err(error) = first {
                anyhow::bail!("every ngspice run of the batch failed, the first with: {error:#}");
            }
        }
        for (place, corner, result) in results {
            let record = &mut records[place];
            match result {
                Ok((figures, cpu_s)) => {
                    record.cpu_s += cpu_s;
                    record.simulated_us += figures.get("size_sim_us").copied().unwrap_or(0.0);
                    record.figures[corner] = figures;
                }
                Err(error) => {
                    let name = &self.corners[corner].name;
                    record.note.push_str(&format!("{name}: {error:#}; "));
                }
            }
        }
        for record in records.iter_mut().filter(|record| record.design.is_some()) {
            let mut margins = Vec::new();
            for (corner, figures) in self.corners.iter().zip(&record.figures) {
                margins.extend(objective::margins(&self.rows, &corner.name, figures));
                if corner.name == self.start_corner && !figures.contains_key("start_t90_us") {
                    margins.push(Margin { row: "start_0p5mw".to_string(), corner: corner.name.clone(), value: FAILED });
                }
            }
            record.binding = objective::worst(&margins).cloned();
            record.score = record.binding.as_ref().map_or(FAILED, |margin| margin.value);
            record.margins = margins;
        }

        // Score beside each candidate's runs, for comparing searches afterwards
        for record in &records {
            let binding = record.binding.as_ref().map_or("no row".to_string(), Margin::to_string);
            let line = format!("evaluation {} score {:+.4} binding {binding} cpu_s {:.1} simulated_us {:.2}\n", record.index, record.score, record.cpu_s, record.simulated_us);
            let folder = self.folder(record.index);
            fs::create_dir_all(&folder).with_context(|| format!("creating {}", folder.display()))?;
            fs::write(folder.join("score.txt"), line).with_context(|| format!("writing the score in {}", folder.display()))?;
        }
        self.records.lock().unwrap().extend(records.iter().cloned());
        Ok(records)
    }

    fn folder(&self, index: usize) -> PathBuf {
        self.work.join(format!("e{index:04}"))
    }

    /// For each corner, the amplitude and held VOUT of each task from the nearest
    /// earlier candidate that found that task's steady state there.
    fn warm_starts(&self, position: &[f64]) -> Vec<BTreeMap<String, f64>> {
        let records = self.records.lock().unwrap();
        (0..self.corners.len())
            .map(|corner| {
                let mut start = BTreeMap::new();
                for task in TASKS {
                    let (amp, vout) = (format!("amp_{task}"), format!("vout_{task}"));
                    let nearest = records
                        .iter()
                        .filter(|record| record.figures[corner].contains_key(&amp) && record.figures[corner].contains_key(&vout))
                        .min_by(|a, b| distance(&a.position, position).total_cmp(&distance(&b.position, position)));
                    if let Some(record) = nearest {
                        start.insert(amp.clone(), record.figures[corner][&amp]);
                        start.insert(vout.clone(), record.figures[corner][&vout]);
                    }
                }
                start
            })
            .collect()
    }

    fn run_job(&self, index: usize, corner: usize, start: &BTreeMap<String, f64>) -> JobResult {
        let corner = &self.corners[corner];
        let folder = self.folder(index);
        let cells = folder.join("cells");
        let header = ngspice::corner_header(&ngspice::Corner { name: corner.name.clone(), process: corner.process.clone(), temp: corner.temp }, self.supplies[&corner.name])?;
        let mut includes: Vec<PathBuf> = Vec::new();
        for cell in ["rect4_mn", "rect4_mp", "modenet", "rect4"] {
            let chosen = self.netlists.iter().find(|(name, _)| name == cell).map(|(_, path)| path.clone());
            includes.push(chosen.unwrap_or_else(|| cells.join(format!("{cell}.spice"))));
        }

        // Size bench, with the warm start and the start from 0 V where it is asked for
        let mut parameters = String::new();
        for task in TASKS {
            let amp = start.get(&format!("amp_{task}")).copied().unwrap_or(0.0);
            let vout = start.get(&format!("vout_{task}")).copied().unwrap_or(0.0);
            parameters.push_str(&format!(".param guess_amp_{task}={amp} guess_vout_{task}={vout}\n"));
        }
        let start_run = i32::from(corner.name == self.start_corner);
        parameters.push_str(&format!(".param start={start_run}\n"));
        let probes = cells.join("rect4_probes.ctl");
        let deck = self.size_deck.replace("$ROOT/benches/rect4_probes.ctl", &probes.display().to_string());
        let deck = after_defaults(&ngspice::compose(&deck, &header, &includes, &self.root)?, &parameters)?;
        let size = ngspice::run(&folder.join(&corner.name).join("size"), &deck)?;
        let mut figures = ngspice::figures(&size.text, &PREFIXES)?;

        // DC decode and draw of the mode network
        let deck = ngspice::compose(&self.draw_deck, &header, &includes[2..3], &self.root)?;
        let draw = ngspice::run(&folder.join(&corner.name).join("draw"), &deck)?;
        let drawn = ngspice::figures(&draw.text, &["i_mode_ua", "decode_errors"])?;
        for name in ["i_mode_ua", "decode_errors"] {
            match drawn.get(name) {
                Some(value) => figures.insert(name.to_string(), *value),
                None => anyhow::bail!("the draw bench printed no {name} at {}", corner.name),
            };
        }
        Ok((figures, size.cpu_s + draw.cpu_s))
    }
}

/// The deck with `lines` placed before its `.end`, where they override the
/// deck's own defaults of the same parameters.
pub fn after_defaults(deck: &str, lines: &str) -> Result<String> {
    let end = deck.rfind("\n.end").context("the deck has no .end line")?;
    Ok(format!("{}\n{}{}", &deck[..end], lines, &deck[end + 1..]))
}

/// Euclidean distance in the unit cube.
pub fn distance(a: &[f64], b: &[f64]) -> f64 {
    a.iter().zip(b).map(|(x, y)| (x - y) * (x - y)).sum::<f64>().sqrt()
}

/// The candidate's cell netlists and probe list, as `grosize gen` writes them.
pub fn write_netlists(design: &Design, folder: &Path) -> Result<()> {
    fs::create_dir_all(folder).with_context(|| format!("creating {}", folder.display()))?;
    for (path, text) in crate::netlists(design, "a grosize size candidate") {
        let name = path.file_name().context("a netlist path without a name")?;
        fs::write(folder.join(name), text).with_context(|| format!("writing {}", folder.join(name).display()))?;
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn parameters_go_after_the_defaults() {
        let deck = "title\n.param start = 0\n.control\n.endc\n.end\n";
        assert_eq!(after_defaults(deck, ".param start=1\n").unwrap(), "title\n.param start = 0\n.control\n.endc\n.param start=1\n.end\n");
        assert!(after_defaults("title\n", "").is_err());
    }

    fn record(position: Vec<f64>, figures: &[(&str, f64)]) -> Record {
        Record {
            index: 0,
            sizes: Sizes { values: [0.0; 8] },
            position,
            design: None,
            figures: vec![figures.iter().map(|(name, value)| (name.to_string(), *value)).collect()],
            margins: Vec::new(),
            score: 0.0,
            binding: None,
            cpu_s: 0.0,
            simulated_us: 0.0,
            note: String::new(),
        }
    }

    #[test]
    fn each_task_starts_from_the_nearest_candidate_that_found_it() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let design = crate::design::load(&root.join("designs/rect4.toml")).unwrap();
        let size = design.size.clone().unwrap();
        let work = std::env::temp_dir().join(format!("grosize-warm-{}", std::process::id()));
        let corners = vec![size.corners[0].clone()];
        let evaluator = Evaluator::new(design, crate::size::variables::bounds(&size), corners, size.start_corner.name.clone(), root, &work, 1).unwrap();
        let near = record(vec![0.1; 8], &[("amp_alls_1mw", 1.0), ("vout_alls_1mw", 0.8)]);
        let far = record(vec![0.9; 8], &[("amp_alls_1mw", 1.1), ("vout_alls_1mw", 0.9), ("amp_alls_0p5mw", 0.8), ("vout_alls_0p5mw", 0.6)]);
        for records in [vec![near.clone(), far.clone()], vec![far, near]] {
            *evaluator.records.lock().unwrap() = records;
            let start = &evaluator.warm_starts(&[0.0; 8])[0];
            assert_eq!(start["amp_alls_1mw"], 1.0);
            assert_eq!(start["amp_alls_0p5mw"], 0.8);
            assert!(!start.contains_key("amp_nspd_2mw"));
        }
        std::fs::remove_dir_all(&work).unwrap();
    }

    #[test]
    fn distances_are_euclidean() {
        assert_eq!(distance(&[0.0, 0.0], &[3.0, 4.0]), 5.0);
        assert_eq!(distance(&[3.0, 4.0], &[0.0, 0.0]), 5.0);
    }
}
