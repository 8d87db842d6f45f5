//! Flat RC netlists of one subcircuit, as Magic's extraction writes them.

use std::fmt::Write;

use anyhow::{bail, Context, Result};

/// A device line, kept as written apart from its terminals.
#[derive(Clone, Debug, PartialEq)]
pub struct Device {
    pub name: String,
    pub terminals: Vec<String>,
    pub model: String,
    pub params: Vec<(String, String)>,
}

/// A resistor or a capacitor.
#[derive(Clone, Debug, PartialEq)]
pub struct Element {
    pub name: String,
    pub a: String,
    pub b: String,
    pub value: f64,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Netlist {
    pub name: String,
    pub ports: Vec<String>,
    pub devices: Vec<Device>,
    pub resistors: Vec<Element>,
    pub capacitors: Vec<Element>,
}

/// Reads one `.subckt` with its devices, resistors and capacitors. Comments
/// before and inside it are skipped, and anything else is an error that names
/// its line, so that a netlist we do not understand is never half read.
pub fn parse(text: &str) -> Result<Netlist> {
    let mut lines: Vec<(usize, String)> = Vec::new();
    for (index, raw) in text.lines().enumerate() {
        let line = raw.trim();
        if let Some(rest) = line.strip_prefix('+') {
            let Some((_, last)) = lines.last_mut() else {
                bail!("line {}: a continuation with no line before it", index + 1);
            };
            last.push(' ');
            last.push_str(rest.trim());
        } else if !line.is_empty() && !line.starts_with('*') {
            lines.push((index + 1, line.to_string()));
        }
    }

    let mut netlist: Option<Netlist> = None;
    let mut ended = false;
    for (number, line) in &lines {
        let words: Vec<&str> = line.split_whitespace().collect();
        let first = words[0].to_ascii_lowercase();
        if ended {
            bail!("line {number}: {line:?} follows the .ends of the subcircuit");
        }
        if first == ".subckt" {
            if netlist.is_some() {
                bail!("line {number}: a second .subckt, but the netlist must be flat");
            }
            if words.len() < 3 {
                bail!("line {number}: a .subckt with no name or no ports");
            }
            netlist = Some(Netlist {
                name: words[1].to_string(),
                ports: words[2..].iter().map(|word| word.to_string()).collect(),
                devices: Vec::new(),
                resistors: Vec::new(),
                capacitors: Vec::new(),
            });
            continue;
        }
        let Some(current) = netlist.as_mut() else {
            bail!("line {number}: {line:?} comes before any .subckt");
        };
        if first == ".ends" {
            if words.len() > 1 && words[1] != current.name {
                bail!("line {number}: .ends {} closes subcircuit {}", words[1], current.name);
            }
            ended = true;
            continue;
        }
        match first.chars().next() {
            Some('r') => current.resistors.push(element(*number, &words)?),
            Some('c') => current.capacitors.push(element(*number, &words)?),
            Some('x') | Some('m') => current.devices.push(device(*number, &words)?),
            _ => bail!("line {number}: {line:?} is no device, resistor or capacitor"),
        }
    }

    let Some(netlist) = netlist else {
        bail!("the netlist has no .subckt");
    };
    if !ended {
        bail!("subcircuit {} has no .ends, so the netlist is truncated", netlist.name);
    }
    if netlist.devices.is_empty() {
        bail!("subcircuit {} has no devices", netlist.name);
    }
    Ok(netlist)
}

fn element(number: usize, words: &[&str]) -> Result<Element> {
    if words.len() != 4 {
        bail!("line {number}: {} needs two nodes and a value, and has {} fields", words[0], words.len() - 1);
    }
    let value = number_value(words[3]).with_context(|| format!("line {number}: the value of {}", words[0]))?;
    if value <= 0.0 || !value.is_finite() {
        bail!("line {number}: {} has the value {}, which is not above zero", words[0], words[3]);
    }
    Ok(Element {
        name: words[0].to_string(),
        a: words[1].to_string(),
        b: words[2].to_string(),
        value,
    })
}

fn device(number: usize, words: &[&str]) -> Result<Device> {
    let first_param = words.iter().position(|word| word.contains('=')).unwrap_or(words.len());
    if first_param < 3 {
        bail!("line {number}: {} has no terminals or no model", words[0]);
    }
    let mut params = Vec::new();
    for word in &words[first_param..] {
        let Some((key, value)) = word.split_once('=') else {
            bail!("line {number}: {word:?} follows the parameters of {} but is not KEY=VALUE", words[0]);
        };
        if key.is_empty() || value.is_empty() {
            bail!("line {number}: {word:?} is not KEY=VALUE");
        }
        params.push((key.to_string(), value.to_string()));
    }
    Ok(Device {
        name: words[0].to_string(),
        terminals: words[1..first_param - 1].iter().map(|word| word.to_string()).collect(),
        model: words[first_param - 1].to_string(),
        params,
    })
}

/// A SPICE number with an optional scale suffix, such as 4.7k, 1e-15 or 2meg.
pub fn number_value(word: &str) -> Result<f64> {
    let lower = word.to_ascii_lowercase();
    let end = lower
        .char_indices()
        .find(|&(index, c)| !(c.is_ascii_digit() || c == '.' || c == '+' || c == '-' || (c == 'e' && exponent_follows(&lower, index))))
        .map(|(index, _)| index)
        .unwrap_or(lower.len());
    let (mantissa, suffix) = lower.split_at(end);
    let value: f64 = mantissa.parse().map_err(|_| anyhow::anyhow!("{word:?} is not a number"))?;
    let scale = if suffix.starts_with("meg") {
        1e6
    } else {
        match suffix.chars().next() {
            None => 1.0,
            Some('t') => 1e12,
            Some('g') => 1e9,
            Some('k') => 1e3,
            Some('m') => 1e-3,
            Some('u') => 1e-6,
            Some('n') => 1e-9,
            Some('p') => 1e-12,
            Some('f') => 1e-15,
            Some(_) => bail!("{word:?} has an unknown scale suffix"),
        }
    };
    Ok(value * scale)
}

fn exponent_follows(text: &str, index: usize) -> bool {
    let rest = &text[index + 1..];
    let rest = rest.strip_prefix(['+', '-']).unwrap_or(rest);
    rest.starts_with(|c: char| c.is_ascii_digit())
}

impl Netlist {
    /// The netlist as SPICE, under `header` as comment lines.
    pub fn to_spice(&self, header: &[String]) -> String {
        let mut text = String::new();
        for line in header {
            writeln!(text, "* {line}").unwrap();
        }
        writeln!(text, ".subckt {} {}", self.name, self.ports.join(" ")).unwrap();
        for device in &self.devices {
            write!(text, "{} {} {}", device.name, device.terminals.join(" "), device.model).unwrap();
            for (key, value) in &device.params {
                write!(text, " {key}={value}").unwrap();
            }
            text.push('\n');
        }
        for element in self.resistors.iter().chain(&self.capacitors) {
            writeln!(text, "{} {} {} {:.6e}", element.name, element.a, element.b, element.value).unwrap();
        }
        writeln!(text, ".ends {}", self.name).unwrap();
        text
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const SMALL: &str = "* a cell\n.subckt cell A B\nX0 A__t0 B 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15\n\
                         R0 A A__t0 1.5k\nC0 A__t0 B 2f\n.ends cell\n";

    #[test]
    fn reads_a_small_cell() {
        let netlist = parse(SMALL).unwrap();
        assert_eq!(netlist.ports, ["A", "B"]);
        assert_eq!(netlist.devices[0].terminals, ["A__t0", "B", "0", "0"]);
        assert_eq!(netlist.devices[0].model, "sky130_fd_pr__nfet_01v8");
        assert_eq!(netlist.resistors[0].value, 1500.0);
        assert!((netlist.capacitors[0].value - 2e-15).abs() < 1e-27);
    }

    #[test]
    fn joins_continuation_lines() {
        let text = SMALL.replace(" w=1 l=0.15", "\n+ w=1\n+ l=0.15");
        assert_eq!(parse(&text).unwrap(), parse(SMALL).unwrap());
    }

    #[test]
    fn written_netlist_reads_back() {
        let netlist = parse(SMALL).unwrap();
        assert_eq!(parse(&netlist.to_spice(&["again".to_string()])).unwrap(), netlist);
    }

    #[test]
    fn reads_scale_suffixes() {
        assert_eq!(number_value("2meg").unwrap(), 2e6);
        assert_eq!(number_value("4.7K").unwrap(), 4700.0);
        assert_eq!(number_value("1e-3").unwrap(), 1e-3);
        assert_eq!(number_value("3m").unwrap(), 3e-3);
        assert!(number_value("1x").is_err());
        assert!(number_value("k").is_err());
    }

    fn error_of(text: &str) -> String {
        format!("{:#}", parse(text).unwrap_err())
    }

    #[test]
    fn truncated_netlist_fails() {
        let text = SMALL.replace(".ends cell\n", "");
        assert!(error_of(&text).contains("truncated"));
        assert!(error_of("").contains("no .subckt"));
    }

    #[test]
    fn garbled_lines_fail_with_their_number() {
        assert!(error_of(&SMALL.replace("R0 A A__t0 1.5k", "R0 A A__t0 one")).contains("line 4"));
        assert!(error_of(&SMALL.replace("R0 A A__t0 1.5k", "R0 A 1.5k")).contains("line 4"));
        assert!(error_of(&SMALL.replace("R0 A A__t0 1.5k", "R0 A A__t0 -1")).contains("not above zero"));
        assert!(error_of(&SMALL.replace("R0 A A__t0 1.5k", "L0 A A__t0 1n")).contains("no device, resistor"));
        assert!(error_of(&SMALL.replace("l=0.15", "l")).contains("KEY=VALUE"));
        assert!(error_of(&SMALL.replace(".ends cell", ".ends other")).contains("closes subcircuit cell"));
        assert!(error_of(&format!("{SMALL}{SMALL}")).contains("follows the .ends"));
    }
}
