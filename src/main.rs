//! grosize: sizes, generates and signs off passive CMOS rectifiers on SKY130.

mod cell;
mod design;
mod hand;
mod kit;
mod layout;
mod ngspice;
mod reduce;
mod size;
mod spice;

use std::fs;
use std::path::{Component, Path, PathBuf};
use std::process::ExitCode;

use anyhow::{bail, Context, Result};
use clap::{Parser, Subcommand};

#[derive(Parser)]
#[command(name = "grosize", version, about = "Sizes, generates and signs off passive CMOS rectifiers on SKY130")]
struct Cli {
    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand)]
enum Command {
    /// Write the schematic netlists, GDS and LEF of a design
    Gen {
        /// Design file, such as designs/rect4.toml
        design: PathBuf,
        /// Folder for the generated views
        #[arg(long, default_value = "build")]
        out: PathBuf,
    },
    /// Size a design with a bounded search that runs ngspice at the sizing corners
    Size {
        /// Design file with a [size] table, such as designs/rect4.toml
        design: PathBuf,
        /// Evaluations of the search, in place of size.evaluations
        #[arg(long)]
        evaluations: Option<u32>,
        /// ngspice processes at once, one thread each
        #[arg(long, default_value_t = 2)]
        jobs: usize,
        /// Sized design to write, by default beside the design as NAME.sized.toml
        #[arg(long)]
        out: Option<PathBuf>,
        /// Evaluate the design's own sizes once and write nothing
        #[arg(long)]
        check: bool,
        /// Search a plain two-level grid in place of the swarm, for comparison
        #[arg(long)]
        grid: bool,
        /// Take a cell's netlist from a file, such as rect4_mn=build/extracted/rect4_mn.spice
        #[arg(long = "netlist", value_name = "CELL=PATH")]
        netlists: Vec<String>,
        /// Folder for the runs
        #[arg(long, default_value = "build/size")]
        work: PathBuf,
    },
    /// Reduce the RC netlist of one cell from signoff extract
    Reduce {
        /// Flat netlist, such as build/extracted/rect4_mp.spice
        input: PathBuf,
        /// Reduced netlist to write
        #[arg(long)]
        out: PathBuf,
        /// Short the terminals of each device's fingers, position by position, first
        #[arg(long)]
        merge_fingers: bool,
    },
}

fn main() -> ExitCode {
    let result = match Cli::parse().command {
        Command::Gen { design, out } => generate(&design, &out),
        Command::Size { design, evaluations, jobs, out, check, grid, netlists, work } => {
            let command = std::iter::once("grosize".to_string()).chain(std::env::args().skip(1)).collect::<Vec<_>>().join(" ");
            cell_netlists(&netlists).and_then(|netlists| size::size(&size::Options { design, evaluations, jobs, out, check, grid, netlists, work, command }))
        }
        Command::Reduce { input, out, merge_fingers } => reduce::reduce_file(&input, &out, merge_fingers).map(|summary| {
            println!(
                "wrote {}: {} devices, {} of {} resistors, {} of {} nodes, {:.2} of {:.2} fF",
                out.display(),
                summary.devices,
                summary.resistors_after,
                summary.resistors_before,
                summary.nodes_after,
                summary.nodes_before,
                summary.capacitance_after * 1e15,
                summary.capacitance_before * 1e15
            )
        }),
    };
    match result {
        Ok(()) => ExitCode::SUCCESS,
        Err(error) => {
            eprintln!("grosize: error: {error:#}");
            ExitCode::FAILURE
        }
    }
}

/// The folders of the output that `gen` owns and replaces as a whole.
const VIEW_FOLDERS: [&str; 4] = ["cells", "gds", "lef", "benches"];

fn generate(design_path: &Path, out: &Path) -> Result<()> {
    let design = design::load(design_path)?;
    let views = views(&design, &display_path(design_path))?;
    install(out, &views)?;
    for (path, _) in &views {
        println!("wrote {}", out.join(path).display());
    }
    Ok(())
}

/// `CELL=PATH` pairs of the command line.
fn cell_netlists(pairs: &[String]) -> Result<Vec<(String, PathBuf)>> {
    let cells = ["rect4_mn", "rect4_mp", "modenet"];
    let mut found: Vec<(String, PathBuf)> = Vec::new();
    for pair in pairs {
        let Some((cell, path)) = pair.split_once('=') else {
            bail!("--netlist {pair:?} is not CELL=PATH");
        };
        if !cells.contains(&cell) {
            bail!("--netlist names {cell:?}, which is none of {}", cells.join(", "));
        }
        if found.iter().any(|(known, _)| known == cell) {
            bail!("--netlist names {cell} twice");
        }
        let path = PathBuf::from(path);
        if !path.is_file() {
            bail!("--netlist {cell}: {} is not a file", path.display());
        }
        found.push((cell.to_string(), fs::canonicalize(&path)?));
    }
    Ok(found)
}

/// Schematic netlists and the probe list of a design, as paths under the output folder.
pub fn netlists(design: &design::Design, source: &str) -> Vec<(PathBuf, String)> {
    let block = &design.block;
    let generated = format!("Generated by grosize gen from {source}. Change the design file, not this one.");
    let mut views: Vec<(PathBuf, String)> = Vec::new();
    let mut text = |path: String, contents: String| views.push((PathBuf::from(path), contents));

    // Schematic netlists, written from the structs apart from the layout code
    for device in [&block.nmos, &block.pmos] {
        let header = vec![
            format!(
                "{}: {} power device, {} fingers of {} um ({} um) at L {} um",
                device.name,
                device.flavour.device(),
                device.fingers,
                spice::microns(device.finger_width_nm),
                spice::microns(device.total_width_nm()),
                spice::microns(device.length_nm)
            ),
            generated.clone(),
        ];
        text(format!("cells/{}.spice", device.name), spice::netlist(&header, &[&device.schematic()]));
    }
    let header = vec![format!("{}: mode network of {}, powered from VOUT", block.modenet.name, block.name), generated.clone()];
    text(format!("cells/{}.spice", block.modenet.name), spice::netlist(&header, &[&block.modenet.schematic()]));
    let header = vec![
        format!("{}: bridge of {} and {} with {}", block.name, block.nmos.name, block.pmos.name, block.modenet.name),
        generated.clone(),
    ];
    text(format!("cells/{}.spice", block.name), spice::netlist(&header, &[&block.schematic()]));

    // Probe list for the peak device voltage
    let header = vec![
        format!("Probe list of {} for the peak device voltage: every transistor's nets, and the", block.name),
        "nets and terminal pairs as the fixture sees them, where the block is Xdut.".to_string(),
        generated.clone(),
    ];
    text(format!("benches/{}_probes.ctl", block.name), block.probe_control(&header));
    views
}

/// Every view of a design, as a path under the output folder and its contents.
fn views(design: &design::Design, source: &str) -> Result<Vec<(PathBuf, Vec<u8>)>> {
    let block = &design.block;
    let mut views: Vec<(PathBuf, Vec<u8>)> = netlists(design, source).into_iter().map(|(path, text)| (path, text.into_bytes())).collect();

    // Layouts and abstracts
    let mut layouts = Vec::new();
    for device in [&block.nmos, &block.pmos] {
        layouts.push((device.name.clone(), device.layout()?));
    }
    layouts.push((block.modenet.name.clone(), block.modenet.layout()?));
    layouts.push((block.name.clone(), block.layout()?));
    for (name, layout) in layouts {
        views.push((PathBuf::from(format!("gds/{name}.gds")), layout.gds_bytes()?));
        views.push((PathBuf::from(format!("lef/{name}.lef")), layout.lef_text()?.into_bytes()));
    }
    Ok(views)
}

/// Writes the views into a fresh folder beside the old ones, then swaps each of
/// `gen`'s folders in. A run that fails on the way leaves the old views as they were.
fn install(out: &Path, views: &[(PathBuf, Vec<u8>)]) -> Result<()> {
    fs::create_dir_all(out).with_context(|| format!("creating {}", out.display()))?;
    let staging = out.join(format!(".grosize-gen-{}", std::process::id()));
    let retired = out.join(format!(".grosize-old-{}", std::process::id()));
    for folder in [&staging, &retired] {
        if folder.exists() {
            fs::remove_dir_all(folder).with_context(|| format!("removing {}", folder.display()))?;
        }
    }

    let written = (|| -> Result<()> {
        for folder in VIEW_FOLDERS {
            fs::create_dir_all(staging.join(folder)).with_context(|| format!("creating {}", staging.join(folder).display()))?;
        }
        for (path, contents) in views {
            if !VIEW_FOLDERS.iter().any(|folder| path.starts_with(folder)) {
                bail!("{} lies outside the view folders", path.display());
            }
            let target = staging.join(path);
            fs::write(&target, contents).with_context(|| format!("writing {}", target.display()))?;
        }
        Ok(())
    })();
    if let Err(error) = written {
        let _ = fs::remove_dir_all(&staging);
        return Err(error);
    }

    fs::create_dir_all(&retired).with_context(|| format!("creating {}", retired.display()))?;
    for folder in VIEW_FOLDERS {
        let current = out.join(folder);
        if current.exists() {
            fs::rename(&current, retired.join(folder)).with_context(|| format!("moving {} aside", current.display()))?;
        }
        fs::rename(staging.join(folder), &current).with_context(|| format!("moving the new {} in", current.display()))?;
    }
    fs::remove_dir_all(&staging).with_context(|| format!("removing {}", staging.display()))?;
    fs::remove_dir_all(&retired).with_context(|| format!("removing {}", retired.display()))?;
    Ok(())
}

/// The design path as the netlist headers give it: relative to the working folder
/// where it lies under it, with `.` and `name/..` taken out, so that every spelling
/// of one path writes the same netlists.
fn display_path(path: &Path) -> String {
    let relative = match std::env::current_dir() {
        Ok(here) if path.is_absolute() => path.strip_prefix(&here).map(Path::to_path_buf).unwrap_or_else(|_| path.to_path_buf()),
        _ => path.to_path_buf(),
    };
    let mut parts: Vec<String> = Vec::new();
    let mut root = String::new();
    for component in relative.components() {
        match component {
            Component::CurDir => {}
            Component::ParentDir => {
                if parts.last().is_some_and(|last| last != "..") {
                    parts.pop();
                } else if root.is_empty() {
                    parts.push("..".to_string());
                }
            }
            Component::Normal(name) => parts.push(name.to_string_lossy().into_owned()),
            Component::RootDir | Component::Prefix(_) => root = "/".to_string(),
        }
    }
    format!("{root}{}", parts.join("/"))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn design_paths_print_one_way() {
        assert_eq!(display_path(Path::new("designs/rect4.toml")), "designs/rect4.toml");
        assert_eq!(display_path(Path::new("./designs/rect4.toml")), "designs/rect4.toml");
        assert_eq!(display_path(Path::new("designs/./x/../rect4.toml")), "designs/rect4.toml");
        assert_eq!(display_path(Path::new("../other/rect4.toml")), "../other/rect4.toml");
        assert_eq!(display_path(Path::new("/elsewhere/../rect4.toml")), "/rect4.toml");
        let here = std::env::current_dir().unwrap();
        assert_eq!(display_path(&here.join("designs/rect4.toml")), "designs/rect4.toml");
    }
}
