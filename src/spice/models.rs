// Model set: the part of a corner section of the kit's library that the cells need
//
// The whole tt section of the kit's combined library takes about 6.8 s to
// load, most of it in models of devices that no cell uses. The model set keeps,
// in the order the section reads them, its option lines, the section's own
// parameter lines, every file that defines a device that the cells' netlists
// name, and every parameter line that defines a name which a kept line or file
// uses, taken again until no kept line or file uses a name that is defined
// elsewhere and not kept. Files are kept whole; parameter files are kept line
// by line.

use super::parse::logical_lines;
use std::collections::BTreeSet;
use std::path::{Path, PathBuf};

/// Deepest chain of includes that the section may have.
const INCLUDE_DEPTH: usize = 16;

/// First word of the header line that lists the devices a set was built for.
const DEVICES_LINE: &str = "* devices:";

/// One statement of the section, in the order the section reads it.
#[derive(Clone, Debug, PartialEq)]
enum Item {
    /// an option line (the scale among them), always kept
    Option(String),
    /// a parameter line of the section itself (`own`) or of a file it includes
    Parameter { text: String, defines: BTreeSet<String>, uses: BTreeSet<String>, own: bool },
    /// a file that defines devices, kept whole or not at all
    File { path: PathBuf, devices: BTreeSet<String>, defines: BTreeSet<String>, uses: BTreeSet<String>, includes: bool },
}

impl Item {
    fn defines(&self) -> Option<&BTreeSet<String>> {
        match self {
            Item::Option(_) => None,
            Item::Parameter { defines, .. } | Item::File { defines, .. } => Some(defines),
        }
    }

    fn uses(&self) -> Option<&BTreeSet<String>> {
        match self {
            Item::Option(_) => None,
            Item::Parameter { uses, .. } | Item::File { uses, .. } => Some(uses),
        }
    }
}

/// A built model set.
#[derive(Clone, Debug)]
pub struct ModelSet {
    /// devices it was built for
    pub devices: BTreeSet<String>,
    /// files kept whole, in the section's order
    pub files: Vec<PathBuf>,
    /// parameter lines copied
    pub parameters: usize,
    /// the text of build/models/CORNER.spice
    pub text: String,
}

/// Build the model set of `devices` from section `section` of `library`.
pub fn build(library: &Path, section: &str, devices: &BTreeSet<String>) -> Result<ModelSet, String> {
    if devices.is_empty() {
        return Err("no device to build a model set for".into());
    }
    let lines = read_lines(library)?;
    let body = section_lines(&lines, section).ok_or_else(|| format!("{} has no section {}", library.display(), section))?;
    let mut items = Vec::new();
    walk(library, &body, true, 0, &mut items)?;
    let devices: BTreeSet<String> = devices.iter().map(|device| device.to_lowercase()).collect();

    // Keep the options, the section's own parameters and the files of the devices
    let mut keep: Vec<bool> = items
        .iter()
        .map(|item| match item {
            Item::Option(_) => true,
            Item::Parameter { own, .. } => *own,
            Item::File { devices: defined, .. } => !defined.is_disjoint(&devices),
        })
        .collect();
    for device in &devices {
        let defined = items.iter().zip(&keep).any(|(item, kept)| *kept && matches!(item, Item::File { devices: defined, .. } if defined.contains(device)));
        if !defined {
            return Err(format!("device {} is defined by no file of section {} of {}", device, section, library.display()));
        }
    }

    // Then every line or file that defines a name a kept one uses
    loop {
        let used: BTreeSet<&String> = items.iter().zip(&keep).filter(|(_, kept)| **kept).filter_map(|(item, _)| item.uses()).flatten().collect();
        let mut added = false;
        for (item, kept) in items.iter().zip(keep.iter_mut()) {
            if !*kept && item.defines().is_some_and(|defines| defines.iter().any(|name| used.contains(name))) {
                *kept = true;
                added = true;
            }
        }
        if !added {
            break;
        }
    }

    let mut text = vec![
        format!("* uxar model set: section {} of {}", section, library.display()),
        "* Built by `uxar models` from the kit at build time; it is not committed.".to_string(),
        format!("{} {}", DEVICES_LINE, devices.iter().cloned().collect::<Vec<_>>().join(" ")),
    ];
    let (mut files, mut parameters) = (Vec::new(), 0);
    for (item, kept) in items.iter().zip(&keep) {
        if !*kept {
            continue;
        }
        match item {
            Item::Option(line) => text.push(line.clone()),
            Item::Parameter { text: line, .. } => {
                text.push(line.clone());
                parameters += 1;
            }
            Item::File { path, includes, .. } => {
                if *includes {
                    return Err(format!("{} both defines devices and includes other files, which a model set cannot take apart", path.display()));
                }
                text.push(format!(".include \"{}\"", path.display()));
                files.push(path.clone());
            }
        }
    }
    text.push(String::new());
    Ok(ModelSet { devices, files, parameters, text: text.join("\n") })
}

/// Devices that a written model set was built for, from its header.
pub fn built_for(text: &str) -> Result<BTreeSet<String>, String> {
    let line = text.lines().find(|line| line.starts_with(DEVICES_LINE)).ok_or("the model set has no devices line")?;
    let devices: BTreeSet<String> = line[DEVICES_LINE.len()..].split_whitespace().map(str::to_string).collect();
    if devices.is_empty() {
        return Err("the model set's devices line names no device".into());
    }
    Ok(devices)
}

/// Devices that a netlist's subcircuit `cell` names, flattened.
pub fn netlist_devices(netlist: &Path, cell: &str) -> Result<BTreeSet<String>, String> {
    devices_of(&super::read(netlist).map_err(|error| error.to_string())?, cell)
}

/// Devices that subcircuit `cell` of a read netlist names, flattened.
fn devices_of(netlist: &super::Netlist, cell: &str) -> Result<BTreeSet<String>, String> {
    let flat = netlist.flatten(cell).map_err(|error| error.to_string())?;
    Ok(flat.devices.iter().map(|device| device.model.to_lowercase()).collect())
}

/// Refuse a netlist that names a device which the corner's model set was not built for.
pub fn check_netlist(corner: &str, netlist: &Path, cell: &str) -> Result<(), String> {
    let path = crate::paths::models_path(corner);
    let text = std::fs::read_to_string(&path).map_err(|_| format!("{} is missing: run uxar models", path.display()))?;
    check_devices(&text, corner, netlist, cell).map_err(|error| format!("{}: {}", path.display(), error))
}

/// Refuse a netlist that names a device which the model set `text` was not built for.
pub fn check_devices(text: &str, corner: &str, netlist: &Path, cell: &str) -> Result<(), String> {
    let built = built_for(text)?;
    match netlist_devices(netlist, cell)?.into_iter().find(|device| !built.contains(device)) {
        Some(device) => Err(format!(
            "{} names device {}, which the model set of corner {} was not built for: run uxar models with this cell",
            netlist.display(),
            device,
            corner
        )),
        None => Ok(()),
    }
}

/// Build the corner's model set for the devices that the cells' extracted and
/// kit netlists name, and write it to build/models/CORNER.spice.
pub fn command(corner_name: &str, names: &[String]) -> crate::Outcome {
    let corner = crate::kit::corner(corner_name)?;
    let kit_netlist = super::read(&crate::kit::kit_netlist()?).map_err(|error| error.to_string())?;
    let mut devices = BTreeSet::new();
    for name in names {
        let name = crate::kit::full_name(name);
        let netlist = crate::paths::netlist_path(&name);
        if !netlist.exists() {
            return Err(crate::Failure::new(format!("{} is missing: run make netlists", netlist.display())));
        }
        devices.extend(netlist_devices(&netlist, &name)?);
        devices.extend(devices_of(&kit_netlist, &name)?);
    }
    let library = crate::kit::models()?;
    let built = build(&library, corner.process, &devices).map_err(|error| format!("model set of corner {}: {}", corner.name, error))?;
    let path = crate::paths::models_path(corner.name);
    if let Some(folder) = path.parent() {
        std::fs::create_dir_all(folder).map_err(|error| format!("cannot make {}: {}", folder.display(), error))?;
    }
    std::fs::write(&path, &built.text).map_err(|error| format!("cannot write {}: {}", path.display(), error))?;
    println!(
        "models: wrote {} for {} from section {} of {}: {} files and {} parameter lines",
        path.display(),
        built.devices.iter().cloned().collect::<Vec<_>>().join(", "),
        corner.process,
        library.display(),
        built.files.len(),
        built.parameters
    );
    for file in &built.files {
        println!("models: kept {}", file.display());
    }
    Ok(())
}

fn read_lines(path: &Path) -> Result<Vec<String>, String> {
    let bytes = std::fs::read(path).map_err(|error| format!("cannot read {}: {}", path.display(), error))?;
    let text = String::from_utf8_lossy(&bytes);
    let lines = logical_lines(&text).map_err(|(line, message)| format!("{}:{}: {}", path.display(), line, message))?;
    Ok(lines.into_iter().map(|line| line.text).collect())
}

/// The lines between `.lib SECTION` and its `.endl`.
fn section_lines(lines: &[String], section: &str) -> Option<Vec<String>> {
    let start = lines.iter().position(|line| {
        let words: Vec<&str> = line.split_whitespace().collect();
        words.len() == 2 && words[0].eq_ignore_ascii_case(".lib") && words[1].eq_ignore_ascii_case(section)
    })?;
    let length = lines[start + 1..].iter().position(|line| keyword(line) == ".endl")?;
    Some(lines[start + 1..start + 1 + length].to_vec())
}

/// The first word of a line, in lower case.
fn keyword(line: &str) -> String {
    line.split_whitespace().next().unwrap_or("").to_lowercase()
}

/// The file that an include line names, relative to the including file's folder.
fn included(from: &Path, line: &str) -> Result<PathBuf, String> {
    let name = line.split_once(char::is_whitespace).map(|(_, rest)| rest.trim().trim_matches(|c| c == '"' || c == '\'')).unwrap_or("");
    if name.is_empty() {
        return Err(format!("{}: an include names no file", from.display()));
    }
    let path = from.parent().unwrap_or(Path::new("")).join(name);
    Ok(std::fs::canonicalize(&path).unwrap_or(path))
}

/// Items of the lines of one file, with the files it includes taken in place.
fn walk(path: &Path, lines: &[String], own: bool, depth: usize, items: &mut Vec<Item>) -> Result<(), String> {
    if depth > INCLUDE_DEPTH {
        return Err(format!("{}: includes nest deeper than {}", path.display(), INCLUDE_DEPTH));
    }
    for line in lines {
        match keyword(line).as_str() {
            ".include" | ".inc" => {
                let file = included(path, line)?;
                let sub = read_lines(&file)?;
                if sub.iter().any(|line| matches!(keyword(line).as_str(), ".subckt" | ".model")) {
                    items.push(definitions(&file, &sub));
                } else {
                    walk(&file, &sub, false, depth + 1, items)?;
                }
            }
            ".param" => {
                let defines = parameter_names(line);
                let uses = names(&line[".param".len()..]).difference(&defines).cloned().collect();
                items.push(Item::Parameter { text: line.clone(), defines, uses, own });
            }
            ".option" | ".options" => items.push(Item::Option(line.clone())),
            _ => return Err(format!("{}: a model set cannot take `{}`", path.display(), line)),
        }
    }
    Ok(())
}

/// A file of device definitions: the devices and parameters it defines at its
/// top level, and every name it uses.
fn definitions(path: &Path, lines: &[String]) -> Item {
    let (mut devices, mut defines, mut uses) = (BTreeSet::new(), BTreeSet::new(), BTreeSet::new());
    let mut depth = 0usize;
    let mut includes = false;
    for line in lines {
        let word = keyword(line);
        let name = || line.split_whitespace().nth(1).map(str::to_lowercase);
        match word.as_str() {
            ".subckt" => {
                if depth == 0 {
                    devices.extend(name());
                }
                depth += 1;
            }
            ".ends" => depth = depth.saturating_sub(1),
            ".model" if depth == 0 => devices.extend(name()),
            ".param" if depth == 0 => defines.extend(parameter_names(line)),
            ".include" | ".inc" | ".lib" => includes = true,
            _ => {}
        }
        uses.extend(names(line));
    }
    Item::File { path: path.to_path_buf(), devices, defines, uses, includes }
}

/// Names that a `.param` line defines: each word just before an `=` that is
/// not part of `==`, `<=`, `>=` or `!=`.
fn parameter_names(line: &str) -> BTreeSet<String> {
    let bytes = line.as_bytes();
    let mut found = BTreeSet::new();
    for (position, &byte) in bytes.iter().enumerate() {
        if byte != b'=' || bytes.get(position + 1) == Some(&b'=') || (position > 0 && b"=<>!".contains(&bytes[position - 1])) {
            continue;
        }
        let before = line[..position].trim_end();
        let start = before.rfind(|c: char| !(c.is_ascii_alphanumeric() || c == '_')).map(|index| index + 1).unwrap_or(0);
        let name = &before[start..];
        if name.starts_with(|c: char| c.is_ascii_alphabetic() || c == '_') {
            found.insert(name.to_lowercase());
        }
    }
    found
}

/// Every name in a line: a letter or underscore, then letters, digits and
/// underscores, not straight after a digit or a point (so `4.1e-09` holds none).
fn names(line: &str) -> BTreeSet<String> {
    let bytes = line.as_bytes();
    let mut found = BTreeSet::new();
    let mut position = 0;
    while position < bytes.len() {
        let starts = (bytes[position].is_ascii_alphabetic() || bytes[position] == b'_')
            && (position == 0 || !(bytes[position - 1].is_ascii_alphanumeric() || bytes[position - 1] == b'_' || bytes[position - 1] == b'.'));
        if starts {
            let end = bytes[position..].iter().position(|byte| !(byte.is_ascii_alphanumeric() || *byte == b'_')).map(|length| position + length).unwrap_or(bytes.len());
            found.insert(line[position..end].to_lowercase());
            position = end;
        } else {
            position += 1;
        }
    }
    found
}

#[cfg(test)]
mod tests {
    use super::*;

    fn set(words: &[&str]) -> BTreeSet<String> {
        words.iter().map(|word| word.to_string()).collect()
    }

    /// A small library: section tt includes a parameter file, a file of two
    /// devices and a file of a third that uses a parameter of a corner file.
    fn small_library(root: &Path) -> PathBuf {
        std::fs::create_dir_all(root.join("models")).unwrap();
        std::fs::write(
            root.join("library.spice"),
            "* made-up library\n.lib tt\n.param corner_factor=1\n.include models/parameters.spice\n.include models/fets.spice\n.include models/corner.spice\n.endl tt\n.lib ff\n.param corner_factor=2\n.endl ff\n",
        )
        .unwrap();
        std::fs::write(root.join("models/parameters.spice"), ".option scale=1.0u\n.param sw_a = {1+corner_factor*0}\n.param sw_unused = 3\n").unwrap();
        std::fs::write(
            root.join("models/fets.spice"),
            ".subckt nokit_fd_pr__nfet d g s b w=1 l=1\n.param local=2\nm0 d g s b nmos_model w={w*sw_a} l=l\n.ends\n.subckt nokit_fd_pr__pfet d g s b\n.ends\n.model nmos_model nmos level=54\n",
        )
        .unwrap();
        std::fs::write(root.join("models/corner.spice"), ".include \"special.spice\"\n.param special_slope=3.4e-03\n").unwrap();
        std::fs::write(root.join("models/special.spice"), ".subckt nokit_fd_pr__special_nfet d g s b\n+ l=1\nr0 d s {4.1e-09*special_slope}\n.ends\n").unwrap();
        root.join("library.spice")
    }

    fn scratch(name: &str) -> PathBuf {
        let root = std::env::temp_dir().join(format!("uxar_models_{}_{}", name, std::process::id()));
        let _ = std::fs::remove_dir_all(&root);
        root
    }

    #[test]
    fn a_set_keeps_the_devices_files_and_the_parameters_they_use() {
        println!("models: a made-up section, one nfet named: its file, the scale and sw_a, not sw_unused or the special file");
        let root = scratch("kept");
        let library = small_library(&root);
        let built = build(&library, "tt", &set(&["nokit_fd_pr__nfet"])).unwrap();
        println!("{}", built.text);
        assert_eq!(built.files, vec![root.join("models/fets.spice")]);
        assert!(built.text.contains(".param corner_factor=1\n.option scale=1.0u\n.param sw_a = {1+corner_factor*0}\n.include"), "{}", built.text);
        assert!(!built.text.contains("sw_unused") && !built.text.contains("special"), "{}", built.text);
        assert_eq!(built.parameters, 2);
        assert_eq!(built_for(&built.text).unwrap(), set(&["nokit_fd_pr__nfet"]));

        println!("models: the special nfet brings its file and the corner's parameter that it uses");
        let built = build(&library, "tt", &set(&["nokit_fd_pr__nfet", "nokit_fd_pr__special_nfet"])).unwrap();
        assert_eq!(built.files, vec![root.join("models/fets.spice"), root.join("models/special.spice")]);
        assert!(built.text.contains(".param special_slope=3.4e-03"), "{}", built.text);
    }

    #[test]
    fn a_device_that_no_file_defines_fails_by_name() {
        println!("models: a set built for a device that the section does not define, or from a missing section, fails");
        let root = scratch("missing");
        let library = small_library(&root);
        let error = build(&library, "tt", &set(&["nokit_fd_pr__nfet", "nokit_fd_pr__pfet_01v8_hvt"])).unwrap_err();
        assert!(error.contains("device nokit_fd_pr__pfet_01v8_hvt is defined by no file of section tt"), "{}", error);
        println!("models: {}", error);
        assert!(build(&library, "ff", &set(&["nokit_fd_pr__nfet"])).unwrap_err().contains("defined by no file of section ff"));
        assert!(build(&library, "ss", &set(&["nokit_fd_pr__nfet"])).unwrap_err().contains("has no section ss"));
        assert!(build(&library, "tt", &BTreeSet::new()).is_err());
        assert!(build(&root.join("no_such.spice"), "tt", &set(&["nokit_fd_pr__nfet"])).is_err());
    }

    #[test]
    fn a_garbled_section_or_header_fails() {
        println!("models: a section with an element line, a missing include and a header with no devices fail");
        let root = scratch("garbled");
        std::fs::create_dir_all(&root).unwrap();
        std::fs::write(root.join("element.spice"), ".lib tt\nr0 a b 1\n.endl\n").unwrap();
        assert!(build(&root.join("element.spice"), "tt", &set(&["x"])).unwrap_err().contains("cannot take `r0 a b 1`"));
        std::fs::write(root.join("include.spice"), ".lib tt\n.include nothing_here.spice\n.endl\n").unwrap();
        assert!(build(&root.join("include.spice"), "tt", &set(&["x"])).unwrap_err().contains("cannot read"));
        std::fs::write(root.join("open.spice"), ".lib tt\n.param a=1\n").unwrap();
        assert!(build(&root.join("open.spice"), "tt", &set(&["x"])).unwrap_err().contains("has no section tt"));
        assert!(built_for("* uxar model set\n.param a=1\n").is_err());
        assert!(built_for("* devices:\n").is_err());
    }

    #[test]
    fn a_netlist_with_a_device_the_set_was_not_built_for_fails_by_name() {
        println!("models: a cell with an hvt pfet against a set built for the nfet alone, and against one built for both");
        let root = scratch("netlist");
        std::fs::create_dir_all(&root).unwrap();
        let netlist = root.join("cell.spice");
        std::fs::write(&netlist, ".subckt made_up A Y VPWR VGND
X0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
.ends
").unwrap();
        let error = check_devices("* devices: sky130_fd_pr__nfet_01v8
", "tt", &netlist, "made_up").unwrap_err();
        assert!(error.contains("names device sky130_fd_pr__pfet_01v8_hvt, which the model set of corner tt was not built for"), "{}", error);
        assert!(check_devices("* devices: sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8_hvt
", "tt", &netlist, "made_up").is_ok());
        assert!(check_devices("* devices: sky130_fd_pr__nfet_01v8
", "tt", &netlist, "no_such_cell").is_err());
    }

    #[test]
    fn parameter_names_and_used_names_are_read_apart() {
        println!("models: defined names skip comparisons, used names skip exponents");
        assert_eq!(parameter_names(".param  a = 1  b_2={a==1 ? 2 : 3} c = {a<=b_2}"), set(&["a", "b_2", "c"]));
        assert_eq!(names("+ toxe = {4.148e-09+MC_MM_SWITCH*(x/sqrt(l*w))}"), set(&["toxe", "mc_mm_switch", "x", "sqrt", "l", "w"]));
    }
}
