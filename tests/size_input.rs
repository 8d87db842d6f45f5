//! `grosize gen` on designs whose [size] table is bad: a non-zero exit, an error that
//! names the key, and an output folder that holds nothing afterwards.

use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

const ROOT: &str = env!("CARGO_MANIFEST_DIR");

/// A scratch folder of one test, removed when the test ends.
struct Scratch(PathBuf);

impl Scratch {
    fn new(name: &str) -> Scratch {
        let path = std::env::temp_dir().join(format!("grosize-size-input-{}-{name}", std::process::id()));
        let _ = fs::remove_dir_all(&path);
        fs::create_dir_all(&path).unwrap();
        Scratch(path)
    }
}

impl Drop for Scratch {
    fn drop(&mut self) {
        let _ = fs::remove_dir_all(&self.0);
    }
}

/// The default design, with its limits path made absolute so that a copy elsewhere finds it.
fn default_design() -> String {
    let text = fs::read_to_string(Path::new(ROOT).join("designs/rect4.toml")).unwrap();
    let limits = Path::new(ROOT).join("signoff/rect4.limits.toml");
    let line = "limits = \"../signoff/rect4.limits.toml\"";
    assert!(text.contains(line), "the default design names its limits as {line}");
    text.replace(line, &format!("limits = {:?}", limits.display().to_string()))
}

fn edited(from: &str, to: &str) -> String {
    let text = default_design();
    assert_eq!(text.matches(from).count(), 1, "{from:?} must occur once in the default design");
    text.replace(from, to)
}

fn gen(design: &Path, out: &Path) -> Output {
    Command::new(env!("CARGO_BIN_EXE_grosize"))
        .arg("gen")
        .arg(design)
        .arg("--out")
        .arg(out)
        .current_dir(ROOT)
        .output()
        .unwrap()
}

/// Runs gen on `design`, written into a scratch folder, and checks that it fails on its
/// first line naming `key`, and that the output folder holds nothing afterwards.
fn fails_naming(name: &str, design: &str, key: &str) -> String {
    let scratch = Scratch::new(name);
    let bad = scratch.0.join("bad.toml");
    fs::write(&bad, design).unwrap();
    let out = scratch.0.join("out");
    let run = gen(&bad, &out);
    let stderr = String::from_utf8_lossy(&run.stderr).into_owned();
    assert!(!run.status.success(), "{name}: gen passed a bad [size] table");
    assert_ne!(run.status.code(), None, "{name}: gen was killed\n{stderr}");
    let first_line = stderr.lines().next().unwrap_or("");
    assert!(first_line.starts_with("grosize: error: "), "{name}: {first_line}");
    assert!(first_line.contains("bad.toml"), "{name}: the error does not name the file: {first_line}");
    assert!(first_line.contains(key), "{name}: the first line does not name {key:?}: {first_line}");
    assert!(run.stdout.is_empty(), "{name}: gen reported writes: {}", String::from_utf8_lossy(&run.stdout));
    let held: Vec<PathBuf> = match fs::read_dir(&out) {
        Ok(entries) => entries.map(|entry| entry.unwrap().path()).collect(),
        Err(_) => Vec::new(),
    };
    assert!(held.is_empty(), "{name}: gen left {held:?} in the output folder");
    first_line.to_string()
}

#[test]
fn crossing_finger_width_bounds() {
    let line = fails_naming("crossing", &edited("finger_width_um = [14, 40]", "finger_width_um = [200, 20]"), "size.finger_width_um");
    assert!(line.contains("min over its max"), "{line}");
}

#[test]
fn length_under_the_model_minimum() {
    fails_naming("length", &edited("nmos_length_um = [0.35, 0.6]", "nmos_length_um = [0.30, 0.6]"), "size.nmos_length_um");
}

#[test]
fn corner_that_the_limits_do_not_hold() {
    let line = fails_naming("corner", &edited("\"ff_85\", \"fs_85\"]", "\"ff_85\", \"nokit_27\"]"), "size.corners");
    assert!(line.contains("nokit_27") && line.contains("rect4.limits.toml"), "{line}");
    fails_naming("start", &edited("start_corner = \"ss_m40\"", "start_corner = \"ss_m41\""), "size.start_corner");
}

#[test]
fn swarm_of_one() {
    fails_naming("swarm", &edited("swarm = 16\n", "swarm = 1\n"), "size.swarm");
}

#[test]
fn missing_and_garbled_keys() {
    fails_naming("missing", &edited("seed = 1\n", ""), "size.seed is missing");
    fails_naming("garbled", &edited("evaluations = 400\n", "evaluations = \"400\"\n"), "size.evaluations");
    fails_naming("unknown", &edited("seed = 1\n", "seed = 1\nsead = 2\n"), "size.sead");
}

#[test]
fn sized_that_is_no_table() {
    fails_naming("sized", &edited("block = \"rect4\"\n", "block = \"rect4\"\nsized = \"yes\"\n"), "sized must be a table");
}

/// A design with a [sized] table, or with no [size] table, writes the netlists of the default one.
#[test]
fn sized_copy_and_design_without_size_generate() {
    let scratch = Scratch::new("good");
    let default = default_design();
    let start = default.find("\n# Search space of grosize size").unwrap();
    let end = default.find("\n# M1 and M2").unwrap();
    let designs = [
        format!("{default}\n[sized]\nfrom = \"designs/rect4.toml\"\nevaluations = 400\n[sized.best]\npce = [61.2, 58.0]\n"),
        format!("{}{}", &default[..start], &default[end..]),
    ];
    let reference = scratch.0.join("reference");
    let run = gen(&Path::new(ROOT).join("designs/rect4.toml"), &reference);
    assert!(run.status.success(), "default design: {}", String::from_utf8_lossy(&run.stderr));
    for (index, text) in designs.iter().enumerate() {
        let design = scratch.0.join(format!("design{index}.toml"));
        fs::write(&design, text).unwrap();
        let out = scratch.0.join(format!("out{index}"));
        let run = gen(&design, &out);
        assert!(run.status.success(), "design {index}: {}", String::from_utf8_lossy(&run.stderr));
        for name in ["rect4_mn", "rect4_mp", "modenet", "rect4"] {
            let built = fs::read_to_string(out.join(format!("cells/{name}.spice"))).unwrap();
            let default = fs::read_to_string(reference.join(format!("cells/{name}.spice"))).unwrap();
            // The header names the design file, which differs here
            let body = |text: &str| text.lines().filter(|line| !line.contains("Generated by")).collect::<Vec<_>>().join("\n");
            assert_eq!(body(&built), body(&default), "design {index} gave another {name}.spice");
        }
    }
}
