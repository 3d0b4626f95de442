// SPICE netlists

mod devices;
pub mod models;
mod parse;

pub use devices::{DeviceKind, TABLE_KIT, classify, kit_of};
pub use parse::parse_number;

use parse::Statement;
use std::collections::HashMap;
use std::fmt;
use std::path::{Path, PathBuf};

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Location {
    pub file: PathBuf,
    pub line: usize,
}

impl fmt::Display for Location {
    fn fmt(&self, formatter: &mut fmt::Formatter) -> fmt::Result {
        write!(formatter, "{}:{}", self.file.display(), self.line)
    }
}

#[derive(Clone, Debug, PartialEq)]
pub enum Value {
    Number(f64),
    Text(String),
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum ElementKind {
    Instance,
    Mosfet,
    Capacitor,
    Resistor,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Element {
    pub name: String,
    pub kind: ElementKind,
    pub nodes: Vec<String>,
    /// subcircuit or model name
    pub model: Option<String>,
    pub value: Option<f64>,
    pub parameters: Vec<(String, Value)>,
    pub location: Location,
}

#[derive(Clone, Debug)]
pub struct Subcircuit {
    pub name: String,
    pub ports: Vec<String>,
    pub elements: Vec<Element>,
    pub location: Location,
}

#[derive(Clone, Debug, Default)]
pub struct Netlist {
    pub subcircuits: Vec<Subcircuit>,
    /// elements outside any subcircuit
    pub elements: Vec<Element>,
    index: HashMap<String, usize>,
}

#[derive(Clone, Debug)]
pub struct Error {
    pub location: Option<Location>,
    pub message: String,
}

impl Error {
    fn at(location: &Location, message: impl Into<String>) -> Error {
        Error { location: Some(location.clone()), message: message.into() }
    }
}

impl fmt::Display for Error {
    fn fmt(&self, formatter: &mut fmt::Formatter) -> fmt::Result {
        match &self.location {
            Some(location) => write!(formatter, "{}: {}", location, self.message),
            None => write!(formatter, "{}", self.message),
        }
    }
}

impl From<Error> for String {
    fn from(error: Error) -> String {
        error.to_string()
    }
}

/// A device of the kit after flattening: model name, nodes in the model's pin order.
#[derive(Clone, Debug)]
pub struct Device {
    pub name: String,
    pub model: String,
    pub nodes: Vec<String>,
    pub parameters: Vec<(String, Value)>,
    pub location: Location,
}

impl Device {
    pub fn parameter(&self, name: &str) -> Option<f64> {
        self.parameters.iter().find(|(key, _)| key == name).and_then(|(_, value)| match value {
            Value::Number(number) => Some(*number),
            Value::Text(_) => None,
        })
    }
}

#[derive(Clone, Debug)]
pub struct Passive {
    pub name: String,
    pub kind: ElementKind,
    pub nodes: Vec<String>,
    pub value: Option<f64>,
    pub location: Location,
}

/// A subcircuit with every call to another subcircuit of the netlist expanded.
#[derive(Clone, Debug)]
pub struct Flat {
    pub name: String,
    pub ports: Vec<String>,
    pub devices: Vec<Device>,
    pub passives: Vec<Passive>,
    pub location: Location,
}

const INCLUDE_DEPTH: usize = 16;

/// Read a netlist file and every file that it includes.
pub fn read(path: &Path) -> Result<Netlist, Error> {
    let mut reader = Reader::default();
    reader.file(path, None, 0)?;
    reader.finish()
}

/// Read netlist text as if it came from `file`; includes are taken relative to that file's folder.
pub fn read_text(text: &str, file: &Path) -> Result<Netlist, Error> {
    let mut reader = Reader::default();
    reader.text(text, file, 0)?;
    reader.finish()
}

#[derive(Default)]
struct Reader {
    netlist: Netlist,
    open: Option<Subcircuit>,
    stack: Vec<PathBuf>,
    ended: bool,
}

impl Reader {
    fn file(&mut self, path: &Path, from: Option<&Location>, depth: usize) -> Result<(), Error> {
        let text = std::fs::read_to_string(path).map_err(|error| Error {
            location: from.cloned(),
            message: format!("cannot read {}: {}", path.display(), error),
        })?;
        self.text(&text, path, depth)
    }

    fn text(&mut self, text: &str, file: &Path, depth: usize) -> Result<(), Error> {
        let canonical = file.canonicalize().unwrap_or_else(|_| file.to_path_buf());
        if self.stack.contains(&canonical) {
            return Err(Error { location: None, message: format!("{} includes itself", file.display()) });
        }
        self.stack.push(canonical);

        let lines = parse::logical_lines(text).map_err(|(line, message)| {
            Error::at(&Location { file: file.to_path_buf(), line }, message)
        })?;
        for line in lines {
            let location = Location { file: file.to_path_buf(), line: line.number };
            let statement = parse::statement(&line.text, &location).map_err(|message| Error::at(&location, message))?;
            match statement {
                Statement::Subcircuit { name, ports } => {
                    if let Some(open) = &self.open {
                        return Err(Error::at(
                            &location,
                            format!(".subckt {} inside {}, which is still open", name, open.name),
                        ));
                    }
                    if let Some(&index) = self.netlist.index.get(&name.to_lowercase()) {
                        let earlier = &self.netlist.subcircuits[index].location;
                        return Err(Error::at(&location, format!("{} is defined again (first at {})", name, earlier)));
                    }
                    self.open = Some(Subcircuit { name, ports, elements: Vec::new(), location });
                }
                Statement::Ends => {
                    let Some(done) = self.open.take() else {
                        return Err(Error::at(&location, ".ends with no open .subckt"));
                    };
                    self.netlist.index.insert(done.name.to_lowercase(), self.netlist.subcircuits.len());
                    self.netlist.subcircuits.push(done);
                }
                Statement::Include(name) => {
                    if depth + 1 >= INCLUDE_DEPTH {
                        return Err(Error::at(&location, format!("includes nest deeper than {}", INCLUDE_DEPTH)));
                    }
                    let target = file.parent().unwrap_or(Path::new("")).join(&name);
                    self.file(&target, Some(&location), depth + 1)?;
                }
                Statement::End => {
                    self.ended = true;
                    break;
                }
                Statement::Ignored => {}
                Statement::Element(element) => match &mut self.open {
                    Some(open) => open.elements.push(element),
                    None => self.netlist.elements.push(element),
                },
            }
        }

        self.stack.pop();
        Ok(())
    }

    fn finish(self) -> Result<Netlist, Error> {
        if let Some(open) = self.open {
            return Err(Error::at(&open.location, format!(".subckt {} has no .ends", open.name)));
        }
        Ok(self.netlist)
    }
}

impl Netlist {
    /// Subcircuit by name; SPICE names are not case-sensitive.
    pub fn subcircuit(&self, name: &str) -> Option<&Subcircuit> {
        self.index.get(&name.to_lowercase()).map(|&index| &self.subcircuits[index])
    }

    /// Expand every call of `name` to other subcircuits of this netlist. Inner nets and
    /// devices are named INSTANCE/NAME.
    pub fn flatten(&self, name: &str) -> Result<Flat, Error> {
        let top = self
            .subcircuit(name)
            .ok_or_else(|| Error { location: None, message: format!("the netlist has no subcircuit {}", name) })?;
        let mut flat = Flat {
            name: top.name.clone(),
            ports: top.ports.clone(),
            devices: Vec::new(),
            passives: Vec::new(),
            location: top.location.clone(),
        };
        let nets: HashMap<String, String> = top.ports.iter().map(|port| (port.clone(), port.clone())).collect();
        let mut stack = vec![top.name.to_lowercase()];
        self.expand(top, "", &nets, &mut flat, &mut stack)?;
        Ok(flat)
    }

    fn expand(
        &self,
        subcircuit: &Subcircuit,
        prefix: &str,
        nets: &HashMap<String, String>,
        flat: &mut Flat,
        stack: &mut Vec<String>,
    ) -> Result<(), Error> {
        let local = |name: &str| -> String {
            if let Some(outer) = nets.get(name) {
                outer.clone()
            } else if name == "0" || prefix.is_empty() {
                name.to_string()
            } else {
                format!("{}/{}", prefix, name)
            }
        };
        let qualified = |name: &str| -> String {
            if prefix.is_empty() { name.to_string() } else { format!("{}/{}", prefix, name) }
        };

        for element in &subcircuit.elements {
            let nodes: Vec<String> = element.nodes.iter().map(|node| local(node)).collect();
            match element.kind {
                ElementKind::Instance => {
                    let model = element.model.clone().unwrap_or_default();
                    match self.subcircuit(&model) {
                        Some(child) => {
                            if child.ports.len() != nodes.len() {
                                return Err(Error::at(
                                    &element.location,
                                    format!(
                                        "{} calls {} with {} nodes, but it has {} ports",
                                        element.name,
                                        child.name,
                                        nodes.len(),
                                        child.ports.len()
                                    ),
                                ));
                            }
                            let key = child.name.to_lowercase();
                            if stack.contains(&key) {
                                return Err(Error::at(&element.location, format!("{} calls itself through {}", child.name, element.name)));
                            }
                            let inner: HashMap<String, String> =
                                child.ports.iter().cloned().zip(nodes.iter().cloned()).collect();
                            stack.push(key);
                            self.expand(child, &qualified(&element.name), &inner, flat, stack)?;
                            stack.pop();
                        }
                        None => flat.devices.push(Device {
                            name: qualified(&element.name),
                            model,
                            nodes,
                            parameters: element.parameters.clone(),
                            location: element.location.clone(),
                        }),
                    }
                }
                ElementKind::Mosfet => flat.devices.push(Device {
                    name: qualified(&element.name),
                    model: element.model.clone().unwrap_or_default(),
                    nodes,
                    parameters: element.parameters.clone(),
                    location: element.location.clone(),
                }),
                ElementKind::Capacitor | ElementKind::Resistor => flat.passives.push(Passive {
                    name: qualified(&element.name),
                    kind: element.kind,
                    nodes,
                    value: element.value,
                    location: element.location.clone(),
                }),
            }
        }
        Ok(())
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn scratch(name: &str) -> PathBuf {
        let folder = std::env::temp_dir().join(format!("uxar-spice-{}-{}", name, std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        folder
    }

    #[test]
    fn subcircuits_and_flattening() {
        println!("flattening a two-level netlist");
        let text = "\
.subckt inv A Y VDD VSS
X0 Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1u l=0.15u
X1 Y A stack VSS sky130_fd_pr__nfet_01v8 w=0.65u l=0.15u
X2 stack A VSS VSS sky130_fd_pr__nfet_01v8 w=0.65u l=0.15u
.ends
.SUBCKT buf A Y VDD VSS
Xfirst A mid VDD VSS INV
Xsecond mid Y VDD VSS inv
C1 mid VSS 1f
.ENDS buf
";
        let netlist = read_text(text, Path::new("buf.spice")).unwrap();
        assert_eq!(netlist.subcircuits.len(), 2);
        let flat = netlist.flatten("BUF").unwrap();
        assert_eq!(flat.devices.len(), 6);
        assert_eq!(flat.devices[0].name, "Xfirst/X0");
        assert_eq!(flat.devices[0].nodes, ["mid", "A", "VDD", "VDD"]);
        assert_eq!(flat.devices[1].nodes, ["mid", "A", "Xfirst/stack", "VSS"]);
        assert_eq!(flat.devices[4].nodes, ["Y", "mid", "Xsecond/stack", "VSS"]);
        println!("  nets: {:?}", flat.devices.iter().map(|device| device.nodes.clone()).collect::<Vec<_>>());
        assert_eq!(flat.devices[0].parameter("w"), Some(1e-6));
        assert_eq!(flat.passives.len(), 1);
    }

    #[test]
    fn port_count_mismatch_fails() {
        println!("a call with the wrong node count fails at its line");
        let text = ".subckt inv A Y\n.ends\n.subckt top A Y\nX1 A inv\n.ends\n";
        let netlist = read_text(text, Path::new("top.spice")).unwrap();
        let error = netlist.flatten("top").unwrap_err().to_string();
        println!("  {}", error);
        assert!(error.starts_with("top.spice:4: X1 calls inv with 1 nodes"));
    }

    #[test]
    fn structure_errors_carry_file_and_line() {
        println!("checking block structure errors");
        let cases = [
            (".subckt a x\n.subckt b y\n.ends\n", "t.spice:2: .subckt b inside a"),
            (".ends\n", "t.spice:1: .ends with no open .subckt"),
            ("\n\n.subckt a x\nX1 x m\n", "t.spice:3: .subckt a has no .ends"),
            (".subckt a x\n.ends\n.subckt A y\n.ends\n", "t.spice:3: A is defined again (first at t.spice:1)"),
            ("* c\n\n.subckt a x\nX1 x\n+ m w=\n.ends\n", "t.spice:4: parameter w has no value"),
        ];
        for (text, expected) in cases {
            let error = read_text(text, Path::new("t.spice")).unwrap_err().to_string();
            println!("  {}", error);
            assert!(error.starts_with(expected), "expected {}", expected);
        }
    }

    #[test]
    fn includes_are_relative_to_the_including_file() {
        println!("reading an include from a subfolder");
        let folder = scratch("include");
        std::fs::create_dir_all(folder.join("cells")).unwrap();
        std::fs::write(folder.join("top.spice"), "* top\n.include cells/inv.spice\n.end\n").unwrap();
        std::fs::write(folder.join("cells/inv.spice"), ".subckt inv A Y\n.include \"../devices.inc\"\n.ends\n")
            .unwrap();
        std::fs::write(folder.join("devices.inc"), "X0 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1u l=1u\n").unwrap();
        let netlist = read(&folder.join("top.spice")).unwrap();
        assert_eq!(netlist.subcircuit("inv").unwrap().elements.len(), 1);

        println!("a missing include names the including line");
        std::fs::write(folder.join("broken.spice"), "\n.inc absent.spice\n").unwrap();
        let error = read(&folder.join("broken.spice")).unwrap_err().to_string();
        println!("  {}", error);
        assert!(error.contains("broken.spice:2: cannot read"));
        assert!(error.contains("absent.spice"));

        println!("an include loop fails");
        std::fs::write(folder.join("loop.spice"), ".include loop.spice\n").unwrap();
        let error = read(&folder.join("loop.spice")).unwrap_err().to_string();
        println!("  {}", error);
        assert!(error.contains("includes itself"));
        std::fs::remove_dir_all(&folder).ok();
    }

    #[test]
    fn include_depth_at_and_past_the_limit() {
        let folder = scratch("depth");
        let chain = |levels: usize| -> PathBuf {
            for level in 0..levels {
                let next = if level + 1 == levels {
                    ".subckt leaf A\n.ends\n".to_string()
                } else {
                    format!(".include level{}.spice\n", level + 1)
                };
                std::fs::write(folder.join(format!("level{}.spice", level)), next).unwrap();
            }
            folder.join("level0.spice")
        };

        println!("{} files deep reads", INCLUDE_DEPTH);
        assert!(read(&chain(INCLUDE_DEPTH)).unwrap().subcircuit("leaf").is_some());

        println!("{} files deep fails", INCLUDE_DEPTH + 1);
        let error = read(&chain(INCLUDE_DEPTH + 1)).unwrap_err().to_string();
        println!("  {}", error);
        assert!(error.contains("includes nest deeper than 16"));
        std::fs::remove_dir_all(&folder).ok();
    }

    #[test]
    fn kit_netlist_reads_quickly() {
        let path = crate::kit::kit_netlist().expect("PDK_ROOT must be set");
        println!("reading {}", path.display());
        let start = std::time::Instant::now();
        let netlist = read(&path).unwrap();
        let seconds = start.elapsed().as_secs_f64();
        println!("  {} subcircuits in {:.3} s", netlist.subcircuits.len(), seconds);
        assert!(netlist.subcircuits.len() > 400);
        let flat = netlist.flatten("sky130_fd_sc_hd__macro_sparecell").unwrap();
        println!("  macro_sparecell flattens to {} devices", flat.devices.len());
        assert!(flat.devices.iter().any(|device| device.name.contains('/')));
        // an unoptimised test build is several times slower than release
        assert!(seconds < 5.0);
    }
}
