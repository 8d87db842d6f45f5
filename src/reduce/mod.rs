//! Reduction of Magic's RC extraction of one cell.
//!
//! Every node that carries no device terminal and no port is eliminated by the
//! star-mesh transform, which keeps the resistance between the remaining nodes
//! exact, and its capacitance moves whole to its most conductive neighbour. A
//! resistor in parallel with a path of at most a thousandth of its value is then
//! dropped. With `merge`, each MOS bulk first moves to its net's port, and the
//! fingers of one device have their terminals shorted, each position to one node,
//! and become one instance with m and mult set to their count, before the reduction.
//!
//! Sharing an eliminated node's capacitance among all its neighbours would be the
//! better first-order split, but along a long net it joins every terminal of one
//! net to every terminal of its neighbour. On the mode network that gave 18,850
//! capacitors where Magic wrote 1,668, and the filled matrix made a DC point five
//! times dearer.

mod netlist;

use std::collections::{BTreeMap, BTreeSet, BinaryHeap};
use std::cmp::Reverse;
use std::fs;
use std::path::Path;

use anyhow::{bail, Context, Result};

pub use netlist::{parse, Device, Element, Netlist};

/// A resistor stays unless another path between its ends has at most this
/// fraction of its value.
const PARALLEL_RATIO: f64 = 1e-3;

/// Parameters of a MOS finger that follow its drain and source.
const SIDE_PARAMS: [(&str, &str); 3] = [("ad", "as"), ("pd", "ps"), ("nrd", "nrs")];

/// Element counts and capacitance before and after a reduction.
#[derive(Debug, PartialEq)]
pub struct Summary {
    pub devices: usize,
    pub nodes_before: usize,
    pub nodes_after: usize,
    pub resistors_before: usize,
    pub resistors_after: usize,
    pub capacitors_before: usize,
    pub capacitors_after: usize,
    pub capacitance_before: f64,
    pub capacitance_after: f64,
}

/// Reduces the netlist at `input` and writes the result to `output`. Nothing
/// is written when the input cannot be read or reduced.
pub fn reduce_file(input: &Path, output: &Path, merge: bool) -> Result<Summary> {
    let text = fs::read_to_string(input).with_context(|| format!("reading {}", input.display()))?;
    let netlist = parse(&text).with_context(|| format!("in {}", input.display()))?;
    let (reduced, summary) = reduce(&netlist, merge).with_context(|| format!("reducing {}", input.display()))?;
    let header = vec![
        format!("{}, reduced from {} by grosize reduce{}", reduced.name, input.display(), if merge { " --merge-fingers" } else { "" }),
        "Generated from Magic's RC extraction. Rebuild it with make, not by hand.".to_string(),
        format!(
            "{} devices, {} resistors and {} capacitors of {} resistors and {} capacitors",
            summary.devices, summary.resistors_after, summary.capacitors_after, summary.resistors_before, summary.capacitors_before
        ),
    ];
    if let Some(folder) = output.parent() {
        fs::create_dir_all(folder).with_context(|| format!("creating {}", folder.display()))?;
    }
    fs::write(output, reduced.to_spice(&header)).with_context(|| format!("writing {}", output.display()))?;
    Ok(summary)
}

/// Node names, adjacency by conductance, and capacitors by node pair.
struct Network {
    names: Vec<String>,
    index: BTreeMap<String, usize>,
    conductance: Vec<BTreeMap<usize, f64>>,
    capacitance: BTreeMap<(usize, usize), f64>,
}

impl Network {
    fn new() -> Network {
        Network { names: Vec::new(), index: BTreeMap::new(), conductance: Vec::new(), capacitance: BTreeMap::new() }
    }

    fn node(&mut self, name: &str) -> usize {
        if let Some(&node) = self.index.get(name) {
            return node;
        }
        self.names.push(name.to_string());
        self.conductance.push(BTreeMap::new());
        self.index.insert(name.to_string(), self.names.len() - 1);
        self.names.len() - 1
    }

    fn add_conductance(&mut self, a: usize, b: usize, value: f64) {
        if a != b {
            *self.conductance[a].entry(b).or_insert(0.0) += value;
            *self.conductance[b].entry(a).or_insert(0.0) += value;
        }
    }

    /// A capacitor with both ends on one node holds no charge and goes.
    fn add_capacitance(&mut self, a: usize, b: usize, value: f64) {
        if a != b {
            *self.capacitance.entry((a.min(b), a.max(b))).or_insert(0.0) += value;
        }
    }

    fn total_capacitance(&self) -> f64 {
        self.capacitance.values().sum()
    }

    /// Star-mesh transform of `node`, which must have a resistor.
    fn eliminate(&mut self, node: usize) {
        let neighbours = std::mem::take(&mut self.conductance[node]);
        let total: f64 = neighbours.values().sum();
        for other in neighbours.keys() {
            self.conductance[*other].remove(&node);
        }
        let list: Vec<(usize, f64)> = neighbours.into_iter().collect();
        for (position, &(a, ga)) in list.iter().enumerate() {
            for &(b, gb) in &list[position + 1..] {
                self.add_conductance(a, b, ga * gb / total);
            }
        }

        // Capacitance to the most conductive neighbour
        let nearest = list
            .iter()
            .max_by(|x, y| x.1.total_cmp(&y.1).then_with(|| self.names[y.0].cmp(&self.names[x.0])))
            .map(|&(neighbour, _)| neighbour)
            .expect("an eliminated node has a resistor");
        let touching: Vec<((usize, usize), f64)> =
            self.capacitance.iter().filter(|((a, b), _)| *a == node || *b == node).map(|(&pair, &value)| (pair, value)).collect();
        for ((a, b), value) in touching {
            self.capacitance.remove(&(a, b));
            let far = if a == node { b } else { a };
            self.add_capacitance(nearest, far, value);
        }
    }

    /// Resistors as (smaller node, larger node, ohms).
    fn resistors(&self) -> Vec<(usize, usize, f64)> {
        let mut list = Vec::new();
        for (a, row) in self.conductance.iter().enumerate() {
            for (&b, &g) in row {
                if a < b {
                    list.push((a, b, 1.0 / g));
                }
            }
        }
        list
    }

    /// Least sum of resistance from `from` to `to` that avoids the direct
    /// resistor between them, if it is at most `limit`.
    fn path_within(&self, from: usize, to: usize, limit: f64) -> bool {
        let mut best: BTreeMap<usize, f64> = BTreeMap::new();
        let mut queue = BinaryHeap::new();
        best.insert(from, 0.0);
        queue.push(Reverse((Ordered(0.0), from)));
        while let Some(Reverse((Ordered(distance), node))) = queue.pop() {
            if node == to {
                return true;
            }
            if distance > best[&node] {
                continue;
            }
            for (&next, &g) in &self.conductance[node] {
                if node == from && next == to {
                    continue;
                }
                let reach = distance + 1.0 / g;
                if reach <= limit && reach < *best.get(&next).unwrap_or(&f64::INFINITY) {
                    best.insert(next, reach);
                    queue.push(Reverse((Ordered(reach), next)));
                }
            }
        }
        false
    }
}

/// A float that sorts, for the path search.
#[derive(Clone, Copy, PartialEq)]
struct Ordered(f64);

impl Eq for Ordered {}

impl PartialOrd for Ordered {
    fn partial_cmp(&self, other: &Self) -> Option<std::cmp::Ordering> {
        Some(self.cmp(other))
    }
}

impl Ord for Ordered {
    fn cmp(&self, other: &Self) -> std::cmp::Ordering {
        self.0.total_cmp(&other.0)
    }
}

/// Model, sizes and the net of each terminal: the fingers of one device share it.
type DeviceKey = (String, Vec<(String, String)>, Vec<String>);

/// The reduced netlist and its counts.
pub fn reduce(netlist: &Netlist, merge: bool) -> Result<(Netlist, Summary)> {
    let merged;
    let source = if merge {
        merged = merge_fingers(netlist)?;
        &merged
    } else {
        netlist
    };

    let mut network = Network::new();
    let mut kept: BTreeSet<usize> = BTreeSet::new();
    for port in &source.ports {
        kept.insert(network.node(port));
    }
    for device in &source.devices {
        for terminal in &device.terminals {
            kept.insert(network.node(terminal));
        }
    }
    for resistor in &source.resistors {
        let (a, b) = (network.node(&resistor.a), network.node(&resistor.b));
        network.add_conductance(a, b, 1.0 / resistor.value);
    }
    for capacitor in &source.capacitors {
        let (a, b) = (network.node(&capacitor.a), network.node(&capacitor.b));
        network.add_capacitance(a, b, capacitor.value);
    }
    for ground in ["0", "gnd", "GND"] {
        if let Some(&node) = network.index.get(ground) {
            kept.insert(node);
        }
    }
    let nodes_before = network.names.len();
    let capacitance_before = netlist.capacitors.iter().filter(|c| c.a != c.b).map(|c| c.value).sum();

    // Internal nodes, fewest neighbours first
    let mut internal: BTreeSet<usize> = (0..network.names.len()).filter(|node| !kept.contains(node)).collect();
    for &node in &internal {
        if network.conductance[node].is_empty() {
            bail!("node {} has no resistor, no device terminal and is no port", network.names[node]);
        }
    }
    while let Some(&node) = internal.iter().min_by_key(|&&node| (network.conductance[node].len(), &network.names[node])) {
        internal.remove(&node);
        network.eliminate(node);
    }

    // Parallel resistors, largest first
    let mut resistors = network.resistors();
    resistors.sort_by(|x, y| y.2.total_cmp(&x.2).then_with(|| (&network.names[x.0], &network.names[x.1]).cmp(&(&network.names[y.0], &network.names[y.1]))));
    for (a, b, ohms) in resistors {
        if network.path_within(a, b, ohms * PARALLEL_RATIO) {
            network.conductance[a].remove(&b);
            network.conductance[b].remove(&a);
        }
    }

    let mut reduced = Netlist {
        name: source.name.clone(),
        ports: source.ports.clone(),
        devices: source.devices.clone(),
        resistors: Vec::new(),
        capacitors: Vec::new(),
    };
    let sorted = |a: usize, b: usize| {
        let (first, second) = (&network.names[a], &network.names[b]);
        if first <= second { (first.clone(), second.clone()) } else { (second.clone(), first.clone()) }
    };
    let mut resistors: Vec<(String, String, f64)> = network.resistors().into_iter().map(|(a, b, ohms)| { let (a, b) = sorted(a, b); (a, b, ohms) }).collect();
    resistors.sort_by(|x, y| (&x.0, &x.1).cmp(&(&y.0, &y.1)));
    for (number, (a, b, value)) in resistors.into_iter().enumerate() {
        reduced.resistors.push(Element { name: format!("R{number}"), a, b, value });
    }
    let mut capacitors: Vec<(String, String, f64)> = network.capacitance.iter().map(|(&(a, b), &farads)| { let (a, b) = sorted(a, b); (a, b, farads) }).collect();
    capacitors.sort_by(|x, y| (&x.0, &x.1).cmp(&(&y.0, &y.1)));
    for (number, (a, b, value)) in capacitors.into_iter().enumerate() {
        reduced.capacitors.push(Element { name: format!("C{number}"), a, b, value });
    }

    let nodes_after = reduced
        .resistors
        .iter()
        .chain(&reduced.capacitors)
        .flat_map(|element| [element.a.clone(), element.b.clone()])
        .chain(reduced.devices.iter().flat_map(|device| device.terminals.clone()))
        .chain(reduced.ports.iter().cloned())
        .collect::<BTreeSet<String>>()
        .len();
    let summary = Summary {
        devices: reduced.devices.len(),
        nodes_before,
        nodes_after,
        resistors_before: netlist.resistors.len(),
        resistors_after: reduced.resistors.len(),
        capacitors_before: netlist.capacitors.len(),
        capacitors_after: reduced.capacitors.len(),
        capacitance_before,
        capacitance_after: network.total_capacitance(),
    };
    Ok((reduced, summary))
}

/// Shorts the terminals of the fingers of each device, position by position, and
/// writes the device once with m and mult set to its count of fingers. Fingers
/// belong to one device when they share model and sizes and each terminal lies on
/// the same net. A MOS finger drawn with drain and source the other way round is
/// turned first, with its drain and source parameters. Each MOS bulk first moves to
/// its net's port, or for a net without one to the first of its other terminals.
fn merge_fingers(netlist: &Netlist) -> Result<Netlist> {
    // Nets, as the nodes that resistors join
    let mut nets = UnionFind::default();
    for resistor in &netlist.resistors {
        nets.union(&resistor.a, &resistor.b);
    }

    // Bulks to their anchors. A bulk carries junction current only, so the wiring
    // behind it is worth nothing, but its nodes would join every other terminal of
    // the net in the reduced network.
    let mut devices = netlist.devices.clone();
    let bulks: BTreeSet<String> = devices.iter().filter(|device| is_mos(device)).map(|device| device.terminals[3].clone()).collect();
    let mut anchors: BTreeMap<String, String> = BTreeMap::new();
    for device in &devices {
        for terminal in device.terminals.iter().filter(|terminal| !bulks.contains(*terminal)) {
            let anchor = anchors.entry(nets.find(terminal)).or_insert_with(|| terminal.clone());
            if terminal < anchor {
                *anchor = terminal.clone();
            }
        }
    }
    for port in &netlist.ports {
        anchors.insert(nets.find(port), port.clone());
    }
    for device in devices.iter_mut().filter(|device| is_mos(device)) {
        if let Some(anchor) = anchors.get(&nets.find(&device.terminals[3])) {
            device.terminals[3] = anchor.clone();
        }
    }
    let rank = |nets: &mut UnionFind, node: &str| -> (usize, String) {
        let root = nets.find(node);
        let port = netlist.ports.iter().position(|port| nets.find(port) == root);
        (port.unwrap_or(netlist.ports.len()), root)
    };

    for device in &mut devices {
        if is_mos(device) && rank(&mut nets, &device.terminals[0]) > rank(&mut nets, &device.terminals[2]) {
            device.terminals.swap(0, 2);
            for (drain, source) in SIDE_PARAMS {
                let d = device.params.iter().position(|(key, _)| key.eq_ignore_ascii_case(drain));
                let s = device.params.iter().position(|(key, _)| key.eq_ignore_ascii_case(source));
                match (d, s) {
                    (Some(d), Some(s)) => {
                        let value = device.params[d].1.clone();
                        device.params[d].1 = device.params[s].1.clone();
                        device.params[s].1 = value;
                    }
                    (None, None) => {}
                    _ => bail!("device {} has only one of {drain} and {source}", device.name),
                }
            }
        }
    }

    // One group a device, each terminal position shorted within it
    let side_keys: Vec<&str> = SIDE_PARAMS.iter().flat_map(|(d, s)| [*d, *s]).collect();
    let mut groups: BTreeMap<DeviceKey, Vec<usize>> = BTreeMap::new();
    for (number, device) in devices.iter().enumerate() {
        let sizes: Vec<(String, String)> = device.params.iter().filter(|(key, _)| !side_keys.iter().any(|side| key.eq_ignore_ascii_case(side))).cloned().collect();
        let terminal_nets: Vec<String> = device.terminals.iter().map(|terminal| nets.find(terminal)).collect();
        groups.entry((device.model.clone(), sizes, terminal_nets)).or_default().push(number);
    }
    let mut shorts = UnionFind::default();
    for members in groups.values() {
        for position in 0..devices[members[0]].terminals.len() {
            for member in &members[1..] {
                shorts.union(&devices[members[0]].terminals[position], &devices[*member].terminals[position]);
            }
        }
    }

    // Each shorted set takes its port's name, or its first name
    let mut names: BTreeMap<String, String> = BTreeMap::new();
    let mut all: BTreeSet<String> = BTreeSet::new();
    for device in &devices {
        all.extend(device.terminals.iter().cloned());
    }
    for element in netlist.resistors.iter().chain(&netlist.capacitors) {
        all.insert(element.a.clone());
        all.insert(element.b.clone());
    }
    let mut members: BTreeMap<String, Vec<String>> = BTreeMap::new();
    for node in &all {
        members.entry(shorts.find(node)).or_default().push(node.clone());
    }
    for set in members.values() {
        let ports: Vec<&String> = set.iter().filter(|node| netlist.ports.contains(node)).collect();
        if ports.len() > 1 {
            bail!("merging the fingers would short ports {} and {}", ports[0], ports[1]);
        }
        let name = ports.first().map(|port| (*port).clone()).unwrap_or_else(|| set[0].clone());
        for node in set {
            names.insert(node.clone(), name.clone());
        }
    }
    let rename = |node: &String| names.get(node).cloned().unwrap_or_else(|| node.clone());

    // One instance a device, with the mean junction figures of its fingers
    let mut firsts: Vec<&Vec<usize>> = groups.values().collect();
    firsts.sort_by_key(|members| members[0]);
    let mut merged = netlist.clone();
    merged.devices = Vec::new();
    for members in firsts {
        let first = &devices[members[0]];
        if first.params.iter().any(|(key, _)| key.eq_ignore_ascii_case("m") || key.eq_ignore_ascii_case("mult")) {
            bail!("device {} is already multiplied", first.name);
        }
        let mut device = first.clone();
        device.terminals = first.terminals.iter().map(&rename).collect();
        device.params.retain(|(key, _)| !side_keys.iter().any(|side| key.eq_ignore_ascii_case(side)));
        for (key, _) in first.params.iter().filter(|(key, _)| side_keys.iter().any(|side| key.eq_ignore_ascii_case(side))) {
            let mut sum = 0.0;
            for &member in members {
                let value = devices[member].params.iter().find(|(other, _)| other == key).map(|(_, value)| value.as_str());
                let Some(value) = value else { bail!("device {} has no {key} where {} has", devices[member].name, first.name) };
                sum += value.parse::<f64>().with_context(|| format!("{key}={value} of device {}", devices[member].name))?;
            }
            device.params.push((key.clone(), number(sum / members.len() as f64)));
        }
        if members.len() > 1 {
            device.params.push(("m".to_string(), members.len().to_string()));
            device.params.push(("mult".to_string(), members.len().to_string()));
        }
        merged.devices.push(device);
    }
    for element in merged.resistors.iter_mut().chain(merged.capacitors.iter_mut()) {
        element.a = rename(&element.a);
        element.b = rename(&element.b);
    }
    merged.resistors.retain(|resistor| resistor.a != resistor.b);
    Ok(merged)
}

fn is_mos(device: &Device) -> bool {
    device.terminals.len() == 4 && device.model.contains("fet")
}

/// A figure to six decimals, without trailing zeros.
fn number(value: f64) -> String {
    let text = format!("{value:.6}");
    text.trim_end_matches('0').trim_end_matches('.').to_string()
}

#[derive(Default)]
struct UnionFind {
    parent: BTreeMap<String, String>,
}

impl UnionFind {
    fn find(&mut self, node: &str) -> String {
        let mut root = node.to_string();
        while let Some(parent) = self.parent.get(&root) {
            if *parent == root {
                break;
            }
            root = parent.clone();
        }
        self.parent.insert(node.to_string(), root.clone());
        root
    }

    /// The smaller name becomes the root, so that the result follows no order of calls.
    fn union(&mut self, a: &str, b: &str) {
        let (ra, rb) = (self.find(a), self.find(b));
        if ra != rb {
            let (root, child) = if ra < rb { (ra, rb) } else { (rb, ra) };
            self.parent.insert(child, root.clone());
            self.parent.insert(root.clone(), root);
        }
    }
}

#[cfg(test)]
mod tests;
