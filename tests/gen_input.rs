//! `grosize gen` on bad designs: a named error on the first line, a non-zero exit,
//! and an output folder left as it was.

use std::collections::BTreeMap;
use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

const ROOT: &str = env!("CARGO_MANIFEST_DIR");

/// A scratch folder of one test, removed when the test ends.
struct Scratch(PathBuf);

impl Scratch {
    fn new(name: &str) -> Scratch {
        let path = std::env::temp_dir().join(format!("grosize-gen-input-{}-{name}", std::process::id()));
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

/// Every file under a folder with its contents.
fn tree(folder: &Path) -> BTreeMap<PathBuf, Vec<u8>> {
    let mut files = BTreeMap::new();
    let mut pending = vec![folder.to_path_buf()];
    while let Some(current) = pending.pop() {
        for entry in fs::read_dir(&current).unwrap() {
            let path = entry.unwrap().path();
            if path.is_dir() {
                pending.push(path);
            } else {
                files.insert(path.strip_prefix(folder).unwrap().to_path_buf(), fs::read(&path).unwrap());
            }
        }
    }
    files
}

/// Runs gen on `design` over an output folder that a good run filled, and checks
/// that it fails on its first line naming `cause`, and that it writes nothing.
fn fails_cleanly(name: &str, design: &[u8], cause: &str) -> String {
    let scratch = Scratch::new(name);
    let good = scratch.0.join("good.toml");
    fs::write(&good, default_design()).unwrap();
    let out = scratch.0.join("out");
    let first = gen(&good, &out);
    assert!(first.status.success(), "{}", String::from_utf8_lossy(&first.stderr));
    fs::write(out.join("notes.txt"), "a file of the user's\n").unwrap();
    let before = tree(&scratch.0);

    let bad = scratch.0.join("bad.toml");
    fs::write(&bad, design).unwrap();
    let before_with_bad = {
        let mut files = before.clone();
        files.insert(PathBuf::from("bad.toml"), design.to_vec());
        files
    };
    let run = gen(&bad, &out);
    let stderr = String::from_utf8_lossy(&run.stderr).into_owned();
    assert!(!run.status.success(), "{name}: gen passed a bad design");
    assert_ne!(run.status.code(), None, "{name}: gen was killed\n{stderr}");
    let first_line = stderr.lines().next().unwrap_or("");
    assert!(first_line.starts_with("grosize: error: "), "{name}: {first_line}");
    assert!(first_line.contains("bad.toml"), "{name}: the error does not name the file: {first_line}");
    assert!(first_line.contains(cause), "{name}: the first line does not say {cause:?}: {first_line}");
    assert!(run.stdout.is_empty(), "{name}: gen reported writes: {}", String::from_utf8_lossy(&run.stdout));
    assert_eq!(tree(&scratch.0), before_with_bad, "{name}: gen changed the scratch folder");
    first_line.to_string()
}

#[test]
fn finger_count_that_overflows() {
    fails_cleanly("fingers", edited("fingers = 5\n", "fingers = 2147483640\n").as_bytes(), "max_power_fingers");
}

#[test]
fn finger_count_past_the_cap() {
    fails_cleanly("cap", edited("max_power_fingers = 64", "max_power_fingers = 4000").as_bytes(), "target.max_power_fingers");
}

#[test]
fn strap_too_narrow_for_the_power() {
    fails_cleanly("power", edited("input_power_max_mw = 2.0", "input_power_max_mw = 20").as_bytes(), "strap is too narrow");
}

#[test]
fn length_past_the_model_bins() {
    let design = edited("length_um = 0.35\nfinger_width_um = 20\nfingers = 5", "length_um = 3000000\nfinger_width_um = 20\nfingers = 5");
    fails_cleanly("length", design.as_bytes(), "nmos.length_um");
}

#[test]
fn mode_network_device_past_the_model_bins() {
    let design = edited("clear = { model = \"nfet_01v8_lvt\", width_um = 1,", "clear = { model = \"nfet_01v8_lvt\", width_um = 2000,");
    fails_cleanly("clear", design.as_bytes(), "modenet.clear.width_um");
}

#[test]
fn power_devices_past_the_area_limit() {
    let design = edited("length_um = 0.35\nfinger_width_um = 20\nfingers = 15", "length_um = 0.35\nfinger_width_um = 1000\nfingers = 15");
    fails_cleanly("area", design.as_bytes(), "area limit");
}

#[test]
fn block_name_that_leaves_the_output_folder() {
    let scratch = Scratch::new("escape-probe");
    let line = fails_cleanly("escape", edited("block = \"rect4\"", "block = \"../../escaped_rect4\"").as_bytes(), "block");
    assert!(line.contains("letter"), "{line}");
    assert!(!scratch.0.parent().unwrap().join("escaped_rect4.spice").exists());
}

#[test]
fn two_cells_of_one_name() {
    fails_cleanly("duplicate", edited("name = \"rect4_mp\"", "name = \"rect4_mn\"").as_bytes(), "already the name of nmos.name");
}

#[test]
fn names_that_are_no_identifiers() {
    fails_cleanly("space", edited("name = \"rect4_mn\"", "name = \"rect4 mn\"").as_bytes(), "nmos.name");
    fails_cleanly("empty", edited("name = \"rect4_mn\"", "name = \"\"").as_bytes(), "nmos.name");
}

#[test]
fn control_byte_in_a_comment() {
    let design = edited("# M1 and M2", "# M1 and\u{1} M2");
    let line = fails_cleanly("control", design.as_bytes(), "line ");
    assert!(line.contains("column"), "{line}");
    assert!(line.split("column").nth(1).is_some_and(|rest| rest.trim_start_matches(|c: char| c.is_ascii_digit() || c == ' ').len() > 3), "no cause after the place: {line}");
}

#[test]
fn file_cut_short() {
    let text = default_design();
    let line = fails_cleanly("cut", &text.as_bytes()[..text.len() - 7], "line ");
    assert!(line.split("column").nth(1).is_some_and(|rest| rest.trim_start_matches(|c: char| c.is_ascii_digit() || c == ' ').len() > 3), "no cause after the place: {line}");
}

#[test]
fn bytes_that_are_not_text() {
    let mut design = default_design().into_bytes();
    design.splice(0..0, [0xff, 0xfe]);
    fails_cleanly("binary", &design, "UTF-8");
}

#[test]
fn limits_that_are_missing_or_have_no_area_row() {
    let scratch = Scratch::new("limits");
    let empty = scratch.0.join("empty.limits.toml");
    fs::write(&empty, "kind = \"analog\"\n").unwrap();
    let text = default_design();
    let limits_line = text.lines().find(|line| line.starts_with("limits = ")).unwrap().to_string();
    let no_row = text.replace(&limits_line, &format!("limits = {:?}", empty.display().to_string()));
    fails_cleanly("no-row", no_row.as_bytes(), "rect4.area_um2");
    let missing = text.replace(&limits_line, "limits = \"/nonexistent/rect4.limits.toml\"");
    fails_cleanly("no-limits", missing.as_bytes(), "cannot be read");
}

#[test]
fn missing_design_fails() {
    let scratch = Scratch::new("missing");
    let run = gen(&scratch.0.join("none.toml"), &scratch.0.join("out"));
    assert!(!run.status.success());
    assert!(String::from_utf8_lossy(&run.stderr).starts_with("grosize: error: reading "));
    assert!(!scratch.0.join("out").exists());
}

#[test]
fn spelling_of_the_design_path_does_not_change_the_netlists() {
    let scratch = Scratch::new("spelling");
    // The committed views come from the sized design once the sizer has written it
    let name = if Path::new(ROOT).join("designs/rect4.sized.toml").exists() { "rect4.sized.toml" } else { "rect4.toml" };
    let absolute = Path::new(ROOT).join("designs").join(name);
    let spellings = [PathBuf::from(format!("./designs/{name}")), PathBuf::from(format!("designs/../designs/{name}")), absolute];
    for (index, design) in spellings.iter().enumerate() {
        let out = scratch.0.join(format!("out{index}"));
        let run = gen(design, &out);
        assert!(run.status.success(), "{}", String::from_utf8_lossy(&run.stderr));
        for name in ["rect4_mn", "rect4_mp", "modenet", "rect4"] {
            let built = fs::read_to_string(out.join(format!("cells/{name}.spice"))).unwrap();
            let committed = fs::read_to_string(Path::new(ROOT).join(format!("cells/{name}.spice"))).unwrap();
            assert_eq!(built, committed, "{} gave another {name}.spice", design.display());
        }
    }
}

#[test]
fn good_run_replaces_stale_views() {
    let scratch = Scratch::new("stale");
    let design = scratch.0.join("good.toml");
    fs::write(&design, default_design()).unwrap();
    let out = scratch.0.join("out");
    fs::create_dir_all(out.join("cells")).unwrap();
    fs::write(out.join("cells/old_cell.spice"), "* stale\n").unwrap();
    fs::write(out.join("notes.txt"), "kept\n").unwrap();
    let run = gen(&design, &out);
    assert!(run.status.success(), "{}", String::from_utf8_lossy(&run.stderr));
    assert!(!out.join("cells/old_cell.spice").exists());
    assert!(out.join("cells/rect4.spice").exists() && out.join("gds/rect4_mp.gds").exists());
    assert_eq!(fs::read_to_string(out.join("notes.txt")).unwrap(), "kept\n");
    let leftovers: Vec<_> = fs::read_dir(&out).unwrap().filter_map(|entry| entry.ok()).filter(|entry| entry.file_name().to_string_lossy().starts_with('.')).collect();
    assert!(leftovers.is_empty(), "gen left {leftovers:?}");
}
