//! SPICE subcircuits as written into the schematic netlists.

use std::fmt::Write;

#[derive(Clone, Debug)]
pub struct Instance {
    pub name: String,
    pub nodes: Vec<String>,
    pub model: String,
    pub params: Vec<(String, String)>,
}

#[derive(Clone, Debug)]
pub struct Subckt {
    pub name: String,
    pub ports: Vec<String>,
    pub instances: Vec<Instance>,
}

impl Subckt {
    pub fn new(name: &str, ports: &[&str]) -> Subckt {
        Subckt {
            name: name.to_string(),
            ports: ports.iter().map(|port| port.to_string()).collect(),
            instances: Vec::new(),
        }
    }

    pub fn instance(&mut self, name: &str, nodes: &[&str], model: &str, params: &[(&str, String)]) {
        self.instances.push(Instance {
            name: name.to_string(),
            nodes: nodes.iter().map(|node| node.to_string()).collect(),
            model: model.to_string(),
            params: params.iter().map(|(key, value)| (key.to_string(), value.clone())).collect(),
        });
    }

    pub fn to_spice(&self) -> String {
        let mut text = String::new();
        writeln!(text, ".subckt {} {}", self.name, self.ports.join(" ")).unwrap();
        for instance in &self.instances {
            write!(text, "{} {} {}", instance.name, instance.nodes.join(" "), instance.model).unwrap();
            for (key, value) in &instance.params {
                write!(text, " {key}={value}").unwrap();
            }
            text.push('\n');
        }
        writeln!(text, ".ends {}", self.name).unwrap();
        text
    }
}

/// A netlist file: comment lines, then its subcircuits.
pub fn netlist(header: &[String], subckts: &[&Subckt]) -> String {
    let mut text = String::new();
    for line in header {
        writeln!(text, "* {line}").unwrap();
    }
    for subckt in subckts {
        text.push('\n');
        text.push_str(&subckt.to_spice());
    }
    text
}

/// A length in nanometres as micrometres, with no trailing zeros.
pub fn microns(nm: i64) -> String {
    let text = format!("{:.3}", nm as f64 / 1000.0);
    let text = text.trim_end_matches('0').trim_end_matches('.');
    text.to_string()
}

/// An area in square nanometres as square micrometres, for ad and as.
pub fn square_microns(nm2: i64) -> String {
    let text = format!("{:.6}", nm2 as f64 / 1.0e6);
    let text = text.trim_end_matches('0').trim_end_matches('.');
    text.to_string()
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn writes_a_subckt() {
        let mut cell = Subckt::new("cell", &["A", "B"]);
        cell.instance("X1", &["A", "B"], "model", &[("W", microns(20000))]);
        assert_eq!(cell.to_spice(), ".subckt cell A B\nX1 A B model W=20\n.ends cell\n");
    }

    #[test]
    fn formats_lengths() {
        assert_eq!(microns(350), "0.35");
        assert_eq!(microns(20000), "20");
        assert_eq!(microns(5), "0.005");
        assert_eq!(square_microns(10_000_000), "10");
        assert_eq!(square_microns(250 * 20000), "5");
    }
}
