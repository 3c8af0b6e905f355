// ---------------------------------------------------------------------------
// restart.rs
// Net set and .ic lines of a transient restart
// ---------------------------------------------------------------------------

use std::collections::{BTreeMap, BTreeSet};

use crate::deck;
use crate::error::Result;
use crate::fail;

/// Subcircuits nest no deeper than this; a deeper nest is taken as a loop.
const DEPTH_LIMIT: usize = 64;
/// A switch resistor at or above this is open.
const OPEN_OHMS: f64 = 1e15;
/// Switches whose closed load keeps history that .ic cannot carry.
const HISTORY_SWITCHES: &[(&str, &str)] = &[("rline", "the transmission line")];

// ---- Cards -----------------------------------------------------------------

/// Tokens of a card, with "name = value" folded into one token.
fn tokens(card: &str) -> Vec<String> {
    let spaced = card.replace('=', " = ");
    let mut out: Vec<String> = Vec::new();
    let mut words = spaced.split_whitespace().peekable();
    while let Some(word) = words.next() {
        if word == "=" {
            // A parameter without its value keeps the bare '=', which still
            // marks it as no node
            let value = words.next().unwrap_or("");
            match out.last_mut() {
                Some(last) => {
                    last.push('=');
                    last.push_str(value);
                }
                None => out.push(format!("={value}")),
            }
        } else {
            out.push(word.to_string());
        }
    }
    out
}

fn is_parameter(token: &str) -> bool {
    token.contains('=') || token == "params:"
}

fn is_ground(node: &str) -> bool {
    node == "0" || node == "gnd"
}

// ---- Subcircuits -----------------------------------------------------------

struct Definition {
    ports: Vec<String>,
    body: Vec<Vec<String>>,
}

struct Netlist {
    top: Vec<Vec<String>>,
    definitions: BTreeMap<String, Definition>,
    globals: BTreeSet<String>,
}

fn read_netlist(text: &str) -> Result<Netlist> {
    let mut netlist = Netlist { top: Vec::new(), definitions: BTreeMap::new(), globals: BTreeSet::new() };
    let mut open: Option<(String, Definition)> = None;
    let mut control = false;
    for card in deck::cards(text) {
        let words = tokens(&card.to_ascii_lowercase());
        let Some(first) = words.first() else { continue };
        // A .control block holds commands, not elements
        if control || first == ".control" {
            control = first != ".endc";
            continue;
        }
        match first.as_str() {
            ".subckt" => {
                if let Some((name, _)) = &open {
                    return Err(fail!("subcircuit {name} holds a nested .subckt: {card}"));
                }
                let name = words.get(1).ok_or_else(|| fail!("a .subckt card without a name: {card}"))?.clone();
                let ports = words[2..].iter().take_while(|w| !is_parameter(w)).cloned().collect();
                open = Some((name, Definition { ports, body: Vec::new() }));
            }
            ".ends" => {
                let (name, definition) = open.take().ok_or_else(|| fail!("an .ends card outside any subcircuit"))?;
                netlist.definitions.insert(name, definition);
            }
            ".global" => netlist.globals.extend(words[1..].iter().cloned()),
            word if word.starts_with('.') => {}
            _ => match &mut open {
                Some((_, definition)) => definition.body.push(words),
                None => netlist.top.push(words),
            },
        }
    }
    if let Some((name, _)) = open {
        return Err(fail!("subcircuit {name} has no .ends"));
    }
    Ok(netlist)
}

/// What an element fixes when every net around it is held: a voltage
/// source fixes its output pair, and a line with no loss shorts its far port
/// to its near one at DC. Holding every such net would leave the element's
/// own current in no equation, and the operating point singular.
#[derive(Clone, Copy, PartialEq)]
enum Fixes {
    Nothing,
    Pair,
    FarPort,
}

/// Node tokens of one element card and what it fixes.
fn element_nodes(words: &[String]) -> Result<(Vec<String>, Fixes)> {
    let name = &words[0];
    let (count, fixes) = match name.chars().next().unwrap_or(' ') {
        'r' | 'c' | 'l' | 'i' | 'd' | 'f' | 'w' => (2, Fixes::Nothing),
        'v' | 'h' => (2, Fixes::Pair),
        'b' => (2, if words.iter().any(|w| w.starts_with("v=")) { Fixes::Pair } else { Fixes::Nothing }),
        'e' => {
            if words.get(3).is_some_and(|w| w.starts_with("poly")) {
                return Err(fail!("element {name}: a polynomial source is not read"));
            }
            (4, Fixes::Pair)
        }
        'o' | 't' => (4, Fixes::FarPort),
        'g' | 'm' | 's' => (4, Fixes::Nothing),
        'j' | 'z' | 'u' => (3, Fixes::Nothing),
        'k' => (0, Fixes::Nothing),
        'x' => {
            let nodes: Vec<String> = words[1..].iter().take_while(|w| !is_parameter(w)).cloned().collect();
            if nodes.len() < 2 {
                return Err(fail!("instance {name} names no subcircuit"));
            }
            return Ok((nodes[..nodes.len() - 1].to_vec(), Fixes::Nothing));
        }
        _ => return Err(fail!("element {name}: its kind is not read, so its nodes are unknown")),
    };
    fixed(words, count).map(|nodes| (nodes, fixes))
}

fn fixed(words: &[String], count: usize) -> Result<Vec<String>> {
    let nodes: Vec<String> = words[1..].iter().take(count).cloned().collect();
    if nodes.len() < count || nodes.iter().any(|n| is_parameter(n)) {
        return Err(fail!("element {} has fewer than {count} nodes", words[0]));
    }
    Ok(nodes)
}

// ---- Net set ---------------------------------------------------------------

/// Every net of a circuit by the name ngspice gives it, and the nets that an
/// element fixes: the driven net of each voltage source and the far port of
/// each line. A restart leaves those to the solver.
#[derive(Clone, Debug, Default, PartialEq)]
pub struct Nets {
    pub nets: BTreeSet<String>,
    pub driven: BTreeSet<String>,
}

impl Nets {
    /// The nets that a restart holds with .ic lines.
    pub fn held(&self) -> Vec<String> {
        self.nets.difference(&self.driven).cloned().collect()
    }
}

/// The nets of a circuit's text. Instances of subcircuits that the text does
/// not define, the kit's devices, are leaves: their own internal nodes are
/// the simulator's, as the body nodes are.
pub fn circuit_nets(text: &str) -> Result<Nets> {
    let netlist = read_netlist(text)?;
    let mut nets = Nets::default();
    walk(&netlist, &netlist.top, "", &BTreeMap::new(), 0, &mut nets)?;
    Ok(nets)
}

fn walk(
    netlist: &Netlist,
    cards: &[Vec<String>],
    prefix: &str,
    ports: &BTreeMap<String, Option<String>>,
    depth: usize,
    nets: &mut Nets,
) -> Result<()> {
    if depth > DEPTH_LIMIT {
        return Err(fail!("subcircuits nest deeper than {DEPTH_LIMIT} at {prefix}"));
    }
    let name_of = |node: &str| -> Option<String> {
        if is_ground(node) {
            None
        } else if let Some(outer) = ports.get(node) {
            outer.clone()
        } else if netlist.globals.contains(node) {
            Some(node.to_string())
        } else {
            Some(format!("{prefix}{node}"))
        }
    };
    for words in cards {
        let (nodes, fixes) = element_nodes(words).map_err(|e| e.context(format!("in {}", if prefix.is_empty() { "the top level" } else { prefix })))?;
        let named: Vec<Option<String>> = nodes.iter().map(|n| name_of(n)).collect();
        let definition = if words[0].starts_with('x') { netlist.definitions.get(&words[nodes.len() + 1]) } else { None };
        // A net that only joins subcircuit ports and reaches no device is
        // no node of the simulator, so only devices name nets
        if definition.is_none() {
            nets.nets.extend(named.iter().flatten().cloned());
        }
        let free = match (fixes, &named[..]) {
            (Fixes::Pair, [Some(node), None, ..] | [None, Some(node), ..] | [Some(node), Some(_), ..]) => Some(node),
            (Fixes::FarPort, [_, _, Some(node), _]) => Some(node),
            _ => None,
        };
        nets.driven.extend(free.cloned());
        if let Some(definition) = definition {
            if definition.ports.len() != nodes.len() {
                return Err(fail!(
                    "instance {prefix}{} connects {} nodes to {}, which has {} ports",
                    words[0],
                    nodes.len(),
                    words[nodes.len() + 1],
                    definition.ports.len()
                ));
            }
            let inner: BTreeMap<String, Option<String>> = definition.ports.iter().cloned().zip(named.iter().cloned()).collect();
            walk(netlist, &definition.body, &format!("{prefix}{}.", words[0]), &inner, depth + 1, nets)?;
        }
    }
    Ok(())
}

// ---- .ic lines -------------------------------------------------------------

/// One .ic line for each held net, from the node voltages at the restart.
pub fn ic_lines(nets: &Nets, voltages: &BTreeMap<String, f64>) -> Result<String> {
    let mut text = String::new();
    for net in nets.held() {
        let volts = voltages.get(&net).ok_or_else(|| fail!("net {net} has no voltage at the restart"))?;
        if !volts.is_finite() {
            return Err(fail!("net {net} is at {volts} V at the restart, not a finite voltage"));
        }
        text.push_str(&format!(".ic v({net})={volts:e}\n"));
    }
    Ok(text)
}

/// Refuses a restart where a closed load keeps history, a line's or an
/// inductor's, that node voltages alone do not give. Every alter line must
/// be read in full, so a value the reader cannot parse is refused by its
/// text rather than passed over.
pub fn refuse_history(alters: &[String]) -> Result<()> {
    for alter in alters {
        let (device, values) = read_alter(alter)?;
        let [value] = values.as_slice() else { continue };
        let value = *value;
        if let Some((_, what)) = HISTORY_SWITCHES.iter().find(|(switch, _)| *switch == device) {
            if value < OPEN_OHMS {
                return Err(fail!("restart refused: {device} = {value:e} closes {what}, whose history .ic cannot carry"));
            }
        }
        if device.starts_with('l') && value != 0.0 {
            return Err(fail!("restart refused: {device} = {value:e} is an inductor, whose current .ic cannot carry"));
        }
    }
    Ok(())
}

// ---- Alter lines -----------------------------------------------------------

/// The device of an alter line and the values it sets, with '=' attached to
/// either side or standing alone: "alter rline = 1k", "alter rline=1k",
/// "alter vout dc = 0" or "alter @vout[pwl] = [ 0 0 1e-11 1.8 ]".
pub fn read_alter(line: &str) -> Result<(String, Vec<f64>)> {
    let refused = || fail!("restart refused: the alter line {line:?} cannot be read");
    let lower = line.trim().to_ascii_lowercase();
    let rest = lower.strip_prefix("alter").filter(|r| r.starts_with(char::is_whitespace)).ok_or_else(refused)?;
    let (target, value) = rest.split_once('=').ok_or_else(refused)?;
    let device = match target.split_whitespace().collect::<Vec<_>>().as_slice() {
        [device] | [device, _] => device.strip_prefix('@').map_or(*device, |d| d.split('[').next().unwrap_or(d)).to_string(),
        _ => return Err(refused()),
    };
    if device.is_empty() {
        return Err(refused());
    }
    let value = value.trim();
    let tokens: Vec<&str> = match value.strip_prefix('[').and_then(|v| v.strip_suffix(']')) {
        Some(vector) => vector.split_whitespace().collect(),
        None => vec![value],
    };
    let values: Vec<f64> = tokens.iter().map(|t| deck::spice_number(t)).collect::<Option<_>>().ok_or_else(refused)?;
    if values.is_empty() {
        return Err(refused());
    }
    Ok((device, values))
}
