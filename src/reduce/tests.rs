use super::*;

const MOS: &str = "sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35";

/// A netlist of one cell with ports `ports`, the device lines and the elements.
fn cell(ports: &str, devices: &[&str], elements: &[&str]) -> Netlist {
    let mut text = format!(".subckt cell {ports}\n");
    for line in devices.iter().chain(elements) {
        text.push_str(line);
        text.push('\n');
    }
    text.push_str(".ends cell\n");
    parse(&text).unwrap()
}

fn resistance(netlist: &Netlist, a: &str, b: &str) -> Option<f64> {
    netlist.resistors.iter().find(|r| (r.a == a && r.b == b) || (r.a == b && r.b == a)).map(|r| r.value)
}

/// Capacitance between two nodes, in either order, or zero.
fn to_node(netlist: &Netlist, a: &str, b: &str) -> f64 {
    netlist.capacitors.iter().filter(|c| (c.a == a && c.b == b) || (c.a == b && c.b == a)).map(|c| c.value).sum()
}

fn close(value: f64, expected: f64) -> bool {
    (value - expected).abs() <= 1e-9 * expected.abs()
}

#[test]
fn ladder_reduces_to_its_hand_resistance() {
    // A to n1 100, then n1 to T directly 200 and through n2 300 + 400:
    // 100 + 200 * 700 / 900 = 255.556 Ohm
    let netlist = cell("A S", &[&format!("X0 T G S S {MOS}")], &["R1 A n1 100", "R2 n1 T 200", "R3 n1 n2 300", "R4 n2 T 400"]);
    let (reduced, summary) = reduce(&netlist, false).unwrap();
    assert_eq!(reduced.resistors.len(), 1);
    assert!(close(resistance(&reduced, "A", "T").unwrap(), 100.0 + 200.0 * 700.0 / 900.0));
    assert_eq!((summary.resistors_before, summary.resistors_after), (4, 1));
}

#[test]
fn star_becomes_its_hand_mesh() {
    // R_ab = Ra + Rb + Ra Rb / Rc for a star of 100, 200 and 300 Ohm
    let netlist = cell("A B C", &[&format!("X0 A B C C {MOS}")], &["R1 s A 100", "R2 s B 200", "R3 s C 300"]);
    let (reduced, _) = reduce(&netlist, false).unwrap();
    assert_eq!(reduced.resistors.len(), 3);
    assert!(close(resistance(&reduced, "A", "B").unwrap(), 100.0 + 200.0 + 100.0 * 200.0 / 300.0));
    assert!(close(resistance(&reduced, "A", "C").unwrap(), 100.0 + 300.0 + 100.0 * 300.0 / 200.0));
    assert!(close(resistance(&reduced, "B", "C").unwrap(), 200.0 + 300.0 + 200.0 * 300.0 / 100.0));
}

#[test]
fn eliminated_capacitance_moves_to_the_nearest_neighbour() {
    // s carries 3 fF to G and goes; A is twice as conductive as B and takes all of it
    let netlist = cell("A B G", &[&format!("X0 A G B B {MOS}")], &["R1 s A 100", "R2 s B 200", "C1 s G 3f", "C2 A G 1f"]);
    let (reduced, summary) = reduce(&netlist, false).unwrap();
    assert!(close(summary.capacitance_before, 4e-15));
    assert!(close(summary.capacitance_after, 4e-15));
    assert!(close(to_node(&reduced, "A", "G"), 4e-15));
    assert_eq!(reduced.capacitors.len(), 1);
}

#[test]
fn nearest_neighbour_follows_the_conductance_in_either_order() {
    let netlist = cell("A B G", &[&format!("X0 A G B B {MOS}")], &["R1 s A 200", "R2 s B 100", "C1 s G 3f"]);
    let (reduced, _) = reduce(&netlist, false).unwrap();
    assert!(close(to_node(&reduced, "B", "G"), 3e-15));
    assert_eq!(reduced.capacitors.len(), 1);
}

#[test]
fn equal_neighbours_give_the_capacitance_to_the_first_name() {
    let netlist = cell("A B G", &[&format!("X0 A G B B {MOS}")], &["R1 s B 100", "R2 s A 100", "C1 s G 3f"]);
    let (reduced, _) = reduce(&netlist, false).unwrap();
    assert!(close(to_node(&reduced, "A", "G"), 3e-15));
    assert_eq!(reduced.capacitors.len(), 1);
}

#[test]
fn coupling_of_two_eliminated_nets_stays_one_capacitor() {
    // Shared by conductance this would be four capacitors, A and B to C and D
    let netlist = cell(
        "A B C D",
        &[&format!("X0 A C B D {MOS}")],
        &["R1 s A 100", "R2 s B 300", "R3 t C 300", "R4 t D 100", "C1 s t 2f"],
    );
    let (reduced, summary) = reduce(&netlist, false).unwrap();
    assert_eq!(reduced.capacitors.len(), 1);
    assert!(close(to_node(&reduced, "A", "D"), 2e-15));
    assert!(close(summary.capacitance_after, 2e-15));
}

#[test]
fn net_with_a_terminal_and_no_resistor_stays() {
    let netlist = cell("D G S", &[&format!("X0 D G S S {MOS}")], &["C1 G S 1f"]);
    let (reduced, summary) = reduce(&netlist, false).unwrap();
    assert_eq!(reduced.devices, netlist.devices);
    assert!(reduced.resistors.is_empty());
    assert_eq!(summary.capacitors_after, 1);
}

#[test]
fn node_order_of_an_element_does_not_matter() {
    let forward = cell("A S", &[&format!("X0 T G S S {MOS}")], &["R1 A n 100", "R2 n T 50", "R3 A n 100", "C1 n S 2f"]);
    let backward = cell("A S", &[&format!("X0 T G S S {MOS}")], &["R1 n A 100", "R2 T n 50", "R3 n A 100", "C1 S n 2f"]);
    let (first, _) = reduce(&forward, false).unwrap();
    let (second, _) = reduce(&backward, false).unwrap();
    assert_eq!(first, second);
    assert!(close(resistance(&first, "A", "T").unwrap(), 100.0));
}

#[test]
fn resistor_in_parallel_with_a_thousandth_goes() {
    // The direct 1 kOhm resistor lies beside a path through the terminal U
    let with_path = |second: &str| {
        cell(
            "A S",
            &[&format!("X0 T G S S {MOS}"), &format!("X1 U G S S {MOS}")],
            &["R1 A T 1000", "R2 A U 0.5", &format!("R3 U T {second}")],
        )
    };
    let (dropped, _) = reduce(&with_path("0.49"), false).unwrap();
    assert!(resistance(&dropped, "A", "T").is_none());
    let (kept, _) = reduce(&with_path("0.51"), false).unwrap();
    assert!(close(resistance(&kept, "A", "T").unwrap(), 1000.0));
}

#[test]
fn larger_of_two_parallel_resistors_goes_in_either_order() {
    // A reaches T and U, which 0.5 Ohm joins; only the 1 kOhm side has a
    // thousandth of itself beside it
    let netlist = |to_t: &str, to_u: &str| {
        cell(
            "A S",
            &[&format!("X0 T G S S {MOS}"), &format!("X1 U G S S {MOS}")],
            &[&format!("R1 A T {to_t}"), &format!("R2 A U {to_u}"), "R3 U T 0.5"],
        )
    };
    let (one, _) = reduce(&netlist("1000", "0.4"), false).unwrap();
    assert!(resistance(&one, "A", "T").is_none());
    assert!(close(resistance(&one, "A", "U").unwrap(), 0.4));
    let (other, _) = reduce(&netlist("0.4", "1000"), false).unwrap();
    assert!(resistance(&other, "A", "U").is_none());
    assert!(close(resistance(&other, "A", "T").unwrap(), 0.4));
}

#[test]
fn element_order_of_the_file_does_not_matter() {
    let lines = ["R1 A n1 100", "R2 n1 T 200", "R3 n1 n2 300", "R4 n2 T 400", "R5 A T 1e6", "C1 n1 S 1f", "C2 n2 S 2f"];
    let reversed: Vec<&str> = lines.iter().rev().copied().collect();
    let (first, _) = reduce(&cell("A S", &[&format!("X0 T G S S {MOS}")], &lines), false).unwrap();
    let (second, _) = reduce(&cell("A S", &[&format!("X0 T G S S {MOS}")], &reversed), false).unwrap();
    assert_eq!(first, second);
}

#[test]
fn floating_node_fails() {
    let netlist = cell("A S", &[&format!("X0 A G S S {MOS}")], &["C1 n S 1f"]);
    assert!(format!("{:#}", reduce(&netlist, false).unwrap_err()).contains("node n has no resistor"));
}

#[test]
fn fingers_merge_into_one_node_per_terminal() {
    // Two fingers, the second drawn with drain and source swapped; their drains
    // reach D through 100 and 300 Ohm, so the merged drain sees 75 Ohm
    let netlist = cell(
        "D G S",
        &[
            "X0 d0 G s0 S sky130_fd_pr__nfet_01v8_lvt ad=1 as=2 w=2 l=0.35",
            "X1 s1 G d1 S sky130_fd_pr__nfet_01v8_lvt ad=3 as=4 w=2 l=0.35",
        ],
        &["R1 D d0 100", "R2 D d1 300", "R3 s0 S 10", "R4 s1 S 10", "C1 d0 S 1f", "C2 d1 S 1f"],
    );
    let (merged, summary) = reduce(&netlist, true).unwrap();
    assert_eq!(merged.devices.len(), 1);
    let param = |key: &str| merged.devices[0].params.iter().find(|(other, _)| other == key).map(|(_, value)| value.clone()).unwrap();
    // The turned finger brings ad 4 and as 3, so the means are 2.5 and 2.5
    assert_eq!(param("ad"), "2.5");
    assert_eq!(param("as"), "2.5");
    assert_eq!((param("w"), param("m"), param("mult")), ("2".to_string(), "2".to_string(), "2".to_string()));
    let drain = &merged.devices[0].terminals[0];
    assert!(close(resistance(&merged, "D", drain).unwrap(), 75.0));
    assert!(close(resistance(&merged, "S", &merged.devices[0].terminals[2]).unwrap(), 5.0));
    assert!(close(summary.capacitance_after, 2e-15));
}

#[test]
fn bulks_move_to_their_port_and_their_wiring_goes() {
    // The bulk node b reaches S through 50 Ohm; once the bulk sits on S, b is eliminated
    let netlist = cell(
        "D G S",
        &["X0 d0 G s0 b sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35"],
        &["R1 D d0 100", "R2 s0 S 10", "R3 b S 50", "C1 b G 1f"],
    );
    let (merged, summary) = reduce(&netlist, true).unwrap();
    assert_eq!(merged.devices[0].terminals[3], "S");
    assert_eq!(merged.resistors.len(), 2);
    assert!(close(summary.capacitance_after, 1e-15));
}

#[test]
fn bulk_of_an_inner_net_moves_to_its_first_other_terminal() {
    let netlist = cell(
        "D G S",
        &["X0 D G S w_b sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35", "X1 w_d G w_s S sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35"],
        &["R1 w_b w_s 20", "R2 w_s w_d 5"],
    );
    let (merged, _) = reduce(&netlist, true).unwrap();
    assert_eq!(merged.devices[0].terminals[3], "w_d");
}

#[test]
fn bulk_with_no_other_terminal_on_its_net_stays() {
    let netlist = cell("D G S", &["X0 D G S nw sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35"], &["C1 nw S 1f"]);
    let (merged, _) = reduce(&netlist, true).unwrap();
    assert_eq!(merged.devices[0].terminals[3], "nw");
}

#[test]
fn finger_already_multiplied_fails() {
    let netlist = cell("D G S", &["X0 D G S S sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 m=2"], &[]);
    assert!(format!("{:#}", reduce(&netlist, true).unwrap_err()).contains("already multiplied"));
}

#[test]
fn garbled_junction_figure_fails() {
    let netlist = cell(
        "D G S",
        &["X0 D G S S sky130_fd_pr__nfet_01v8_lvt ad=1 w=2 l=0.35", "X1 D G S S sky130_fd_pr__nfet_01v8_lvt ad=x w=2 l=0.35"],
        &[],
    );
    assert!(format!("{:#}", reduce(&netlist, true).unwrap_err()).contains("ad=x"));
}

#[test]
fn fingers_of_other_sizes_stay_apart() {
    let netlist = cell(
        "D G S",
        &["X0 d0 G S S sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35", "X1 d1 G S S sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35"],
        &["R1 D d0 100", "R2 D d1 300"],
    );
    let (merged, _) = reduce(&netlist, true).unwrap();
    assert_ne!(merged.devices[0].terminals[0], merged.devices[1].terminals[0]);
    assert_eq!(merged.resistors.len(), 2);
}

#[test]
fn missing_netlist_fails_and_writes_nothing() {
    let folder = std::env::temp_dir().join(format!("grosize-reduce-{}", std::process::id()));
    let output = folder.join("out.spice");
    let error = reduce_file(&folder.join("absent.spice"), &output, false).unwrap_err();
    assert!(format!("{error:#}").contains("absent.spice"));
    assert!(!output.exists());

    fs::create_dir_all(&folder).unwrap();
    let truncated = folder.join("truncated.spice");
    fs::write(&truncated, ".subckt cell A\nX0 A G S S sky130_fd_pr__nfet_01v8 w=1 l=0.15\nR0 A").unwrap();
    assert!(reduce_file(&truncated, &output, false).is_err());
    assert!(!output.exists());
    fs::remove_dir_all(&folder).unwrap();
}

/// Resistance from `port` to the shorted `terminals` of its net, by a dense
/// nodal solve of Magic's network: 1 A into the port, the terminals at 0 V.
fn nodal_resistance(netlist: &Netlist, port: &str, terminals: &BTreeSet<String>) -> f64 {
    let on_net = |node: &str| node == port || node.starts_with(&format!("{port}__"));
    let mut nodes: Vec<String> = Vec::new();
    for resistor in &netlist.resistors {
        for node in [&resistor.a, &resistor.b] {
            if on_net(node) && !terminals.contains(node) && !nodes.contains(node) {
                nodes.push(node.clone());
            }
        }
    }
    let size = nodes.len();
    let place = |node: &str| nodes.iter().position(|known| known == node);
    let mut matrix = vec![vec![0.0; size + 1]; size];
    for resistor in netlist.resistors.iter().filter(|r| on_net(&r.a)) {
        let g = 1.0 / resistor.value;
        let (a, b) = (place(&resistor.a), place(&resistor.b));
        if let Some(a) = a {
            matrix[a][a] += g;
        }
        if let Some(b) = b {
            matrix[b][b] += g;
        }
        if let (Some(a), Some(b)) = (a, b) {
            matrix[a][b] -= g;
            matrix[b][a] -= g;
        }
    }
    let driven = place(port).unwrap();
    matrix[driven][size] = 1.0;

    // Gaussian elimination with partial pivoting
    for column in 0..size {
        let pivot = (column..size).max_by(|&x, &y| matrix[x][column].abs().total_cmp(&matrix[y][column].abs())).unwrap();
        matrix.swap(column, pivot);
        let pivot_row = matrix[column].clone();
        for (row, values) in matrix.iter_mut().enumerate() {
            if row != column {
                let factor = values[column] / pivot_row[column];
                for (entry, pivot_value) in values.iter_mut().zip(&pivot_row).skip(column) {
                    *entry -= factor * pivot_value;
                }
            }
        }
    }
    matrix[driven][size] / matrix[driven][driven]
}

#[test]
fn merged_magic_cell_matches_a_nodal_solve() {
    let netlist = parse(include_str!("../../tests/fixtures/rect4_mn_magic.spice")).unwrap();
    let (merged, summary) = reduce(&netlist, true).unwrap();
    assert_eq!(summary.devices, 1);
    assert!(merged.devices[0].params.contains(&("m".to_string(), "5".to_string())));
    assert!(close(summary.capacitance_after, summary.capacitance_before));

    // The five drains in one node, reached from D through one resistor
    let drains: BTreeSet<String> = netlist.devices.iter().flat_map(|device| [device.terminals[0].clone(), device.terminals[2].clone()]).filter(|node| node.starts_with("D__")).collect();
    assert_eq!(drains.len(), 5);
    let expected = nodal_resistance(&netlist, "D", &drains);
    let reduced = resistance(&merged, "D", &merged.devices[0].terminals[0]).unwrap();
    assert!((reduced - expected).abs() <= 1e-9 * expected, "{reduced} Ohm against {expected} Ohm");
    assert!(reduced > 1.0 && reduced < 3.0);
}
