//! Batch ngspice runs, each in a folder of its own.
//!
//! A deck is written with the kit's models for one corner and the cells it
//! instantiates, ngspice runs it on one thread, and the caller reads the
//! `name = number` lines that the deck prints.

use std::collections::BTreeMap;
use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};

use anyhow::{bail, Context, Result};

/// Process corner and temperature of a run.
#[derive(Clone, Debug, PartialEq)]
pub struct Corner {
    pub name: String,
    pub process: String,
    pub temp: f64,
}

/// Output of one run.
#[derive(Debug)]
pub struct Run {
    pub text: String,
    pub cpu_s: f64,
}

const SPICEINIT: &str = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n";

const PROCESSES: [&str; 5] = ["tt", "ss", "ff", "sf", "fs"];

/// The kit's combined model library, from PDK_ROOT and PDK.
pub fn model_library() -> Result<PathBuf> {
    let root = std::env::var("PDK_ROOT").context("PDK_ROOT is not set")?;
    let kit = std::env::var("PDK").unwrap_or_else(|_| "sky130A".to_string());
    let library = Path::new(&root).join(&kit).join("libs.tech/combined/sky130.lib.spice");
    if !library.is_file() {
        bail!("the kit has no model library at {}", library.display());
    }
    Ok(library)
}

/// Model, temperature and supply lines of a corner.
pub fn corner_header(corner: &Corner, vdd: f64) -> Result<String> {
    if !PROCESSES.contains(&corner.process.as_str()) {
        bail!("corner {} has an unknown process {:?}", corner.name, corner.process);
    }
    let library = model_library()?;
    let text = fs::read_to_string(&library).with_context(|| format!("reading {}", library.display()))?;
    let folder = library.parent().context("the model library has no folder")?;
    let models = library_section(&text, folder, &corner.process).with_context(|| format!("in {}", library.display()))?;
    Ok(format!("{models}.temp {}\n.param vdd={}\n", corner.temp, vdd))
}

/// The lines of one section of a model library, with its includes made absolute.
/// We inline the section because `.lib FILE SECTION` makes ngspice read the
/// includes of every section of the file, which takes longer than a short deck.
pub fn library_section(text: &str, folder: &Path, section: &str) -> Result<String> {
    let mut lines = text.lines().enumerate().skip_while(|(_, line)| {
        let words: Vec<&str> = line.split_whitespace().collect();
        words.len() != 2 || !words[0].eq_ignore_ascii_case(".lib") || words[1] != section
    });
    if lines.next().is_none() {
        bail!("the model library has no section {section}");
    }
    let mut models = String::new();
    for (number, line) in lines {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.first().map(|word| word.to_ascii_lowercase()) {
            None => {}
            Some(word) if word.starts_with('*') => {}
            Some(word) if word == ".endl" => return Ok(models),
            Some(word) if word == ".param" => models.push_str(&format!("{}\n", line.trim())),
            Some(word) if word == ".include" && words.len() == 2 => {
                let file = Path::new(words[1].trim_matches(|c| c == '"' || c == '\''));
                models.push_str(&format!(".include {}\n", folder.join(file).display()));
            }
            Some(_) => bail!("line {} of section {section} is neither a parameter nor an include: {line}", number + 1),
        }
    }
    bail!("section {section} of the model library has no .endl")
}

/// A deck with `header` and the includes placed under its title line, and
/// `$ROOT` replaced by the project's folder.
pub fn compose(deck: &str, header: &str, includes: &[PathBuf], root: &Path) -> Result<String> {
    let Some((title, body)) = deck.split_once('\n') else {
        bail!("the deck has no line after its title");
    };
    let mut text = format!("{title}\n{header}");
    for include in includes {
        text.push_str(&format!(".include {}\n", include.display()));
    }
    text.push_str(&body.replace("$ROOT", &root.display().to_string()));
    Ok(text)
}

/// Runs `deck` with ngspice in `folder`, which it empties first.
pub fn run(folder: &Path, deck: &str) -> Result<Run> {
    if folder.exists() {
        fs::remove_dir_all(folder).with_context(|| format!("emptying {}", folder.display()))?;
    }
    fs::create_dir_all(folder).with_context(|| format!("creating {}", folder.display()))?;
    fs::write(folder.join("deck.sp"), deck).with_context(|| format!("writing {}", folder.join("deck.sp").display()))?;

    // The kit's compatibility mode, and ten digits wherever a control block turns a
    // number into text, as the sign-off runs have them
    fs::write(folder.join(".spiceinit"), SPICEINIT).context("writing .spiceinit")?;

    let log = fs::File::create(folder.join("ngspice.log")).context("creating ngspice.log")?;
    let child = Command::new("ngspice")
        .args(["-b", "deck.sp"])
        .current_dir(folder)
        .env("OMP_NUM_THREADS", "1")
        .stdin(Stdio::null())
        .stdout(log.try_clone()?)
        .stderr(log)
        .spawn()
        .context("starting ngspice")?;
    let (status, cpu_s) = wait_with_cpu(child.id())?;
    let text = fs::read_to_string(folder.join("ngspice.log")).context("reading ngspice.log")?;
    if status != 0 {
        bail!("ngspice exited with status {status} in {}", folder.display());
    }
    Ok(Run { text, cpu_s })
}

/// Waits for a child and returns its exit status and its user and system CPU time.
fn wait_with_cpu(pid: u32) -> Result<(i32, f64)> {
    let mut status = 0;
    let mut usage = std::mem::MaybeUninit::<libc::rusage>::zeroed();
    // SAFETY: the pid is our own unwaited child and both pointers are valid
    let waited = unsafe { libc::wait4(pid as libc::pid_t, &mut status, 0, usage.as_mut_ptr()) };
    if waited != pid as libc::pid_t {
        bail!("waiting for ngspice: {}", std::io::Error::last_os_error());
    }
    // SAFETY: wait4 filled the structure
    let usage = unsafe { usage.assume_init() };
    let seconds = |time: libc::timeval| time.tv_sec as f64 + time.tv_usec as f64 * 1e-6;
    let code = if libc::WIFEXITED(status) { libc::WEXITSTATUS(status) } else { -1 };
    Ok((code, seconds(usage.ru_utime) + seconds(usage.ru_stime)))
}

/// The `name = number` lines whose name starts with one of `prefixes`. A line
/// with such a name and no number fails, and so does a name given twice.
pub fn figures(text: &str, prefixes: &[&str]) -> Result<BTreeMap<String, f64>> {
    let mut found = BTreeMap::new();
    for line in text.lines() {
        let Some((name, value)) = line.split_once(" = ") else { continue };
        let name = name.trim();
        if name.is_empty() || !name.chars().all(|character| character.is_ascii_alphanumeric() || character == '_') {
            continue;
        }
        if !prefixes.iter().any(|prefix| name.starts_with(prefix)) {
            continue;
        }
        let number: f64 = value
            .split_whitespace()
            .next()
            .and_then(|word| word.parse().ok())
            .filter(|number: &f64| number.is_finite())
            .with_context(|| format!("{name} has no number in {line:?}"))?;
        if found.insert(name.to_string(), number).is_some() {
            bail!("{name} is printed twice");
        }
    }
    Ok(found)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn figures_keep_the_named_prefixes() {
        let text = "steady: task 0 step 1\npce_alls_1mw = 61.5\ncharge_from = 1e-3\nvout_alls_1mw = 8.1e-01 \n";
        let figures = figures(text, &["pce_", "vout_"]).unwrap();
        assert_eq!(figures.len(), 2);
        assert_eq!(figures["pce_alls_1mw"], 61.5);
        assert_eq!(figures["vout_alls_1mw"], 0.81);
    }

    #[test]
    fn garbled_and_doubled_figures_fail() {
        assert!(figures("pce_alls_1mw = nan\n", &["pce_"]).is_err());
        assert!(figures("pce_alls_1mw = \n", &["pce_"]).is_err());
        assert!(figures("pce_alls_1mw = x1\n", &["pce_"]).is_err());
        assert!(figures("pce_a = 1\npce_a = 2\n", &["pce_"]).is_err());
        assert!(figures("", &["pce_"]).unwrap().is_empty());
    }

    #[test]
    fn decks_get_the_header_under_their_title() {
        let deck = "title\n.include $ROOT/benches/lib/fixture.sp\n.end\n";
        let text = compose(deck, ".temp 27\n", &[PathBuf::from("/cells/rect4.spice")], Path::new("/project")).unwrap();
        assert_eq!(text, "title\n.temp 27\n.include /cells/rect4.spice\n.include /project/benches/lib/fixture.sp\n.end\n");
        assert!(compose("title only", "", &[], Path::new("/")).is_err());
    }

    #[test]
    fn a_library_section_comes_inline_with_absolute_includes() {
        let text = "* kit\n.lib ff\n.include ff.spice\n.endl ff\n\n.lib tt\n.param corner_factor=1\n* models\n.include continuous/models_fet.spice\n.include \"/abs/x.spice\"\n.endl tt\n";
        let section = library_section(text, Path::new("/kit/combined"), "tt").unwrap();
        assert_eq!(section, ".param corner_factor=1\n.include /kit/combined/continuous/models_fet.spice\n.include /abs/x.spice\n");
        assert_eq!(library_section(text, Path::new("/kit"), "ff").unwrap(), ".include /kit/ff.spice\n");
    }

    #[test]
    fn a_missing_open_or_garbled_section_fails() {
        let folder = Path::new("/kit");
        assert!(library_section(".lib tt\n.endl tt\n", folder, "nokit").is_err());
        assert!(library_section("", folder, "tt").is_err());
        assert!(library_section(".lib tt\n.include a.spice\n", folder, "tt").is_err());
        assert!(library_section(".lib tt\nM1 d g s b nfet\n.endl tt\n", folder, "tt").is_err());
        assert!(library_section(".lib tt\n.include\n.endl tt\n", folder, "tt").is_err());
        assert!(library_section(".lib tt_mm\n.endl tt_mm\n", folder, "tt").is_err());
    }

    #[test]
    fn unknown_process_fails() {
        let corner = Corner { name: "nokit_27".to_string(), process: "nokit".to_string(), temp: 27.0 };
        assert!(corner_header(&corner, 1.2).is_err());
    }

    #[test]
    fn a_divider_runs_and_a_failed_run_fails() {
        let folder = std::env::temp_dir().join(format!("grosize-ngspice-{}", std::process::id()));
        let deck = "divider\nV1 a 0 1\nR1 a b 3k\nR2 b 0 1k\n.control\nop\nlet vb = v(b)\necho \"divider_vb = $&vb\"\n.endc\n.end\n";
        let run = run(&folder.join("good"), deck).unwrap();
        let found = figures(&run.text, &["divider_"]).unwrap();
        assert!((found["divider_vb"] - 0.25).abs() < 1e-9, "{found:?}");
        assert!(run.cpu_s >= 0.0);
        assert!(super::run(&folder.join("bad"), "broken\n.control\nquit 3\n.endc\n.end\n").is_err());
        std::fs::remove_dir_all(&folder).unwrap();
    }
}
