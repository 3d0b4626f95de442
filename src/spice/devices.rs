// Kit device table

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub enum DeviceKind {
    NChannel,
    PChannel,
    Resistor,
    Diode,
    Capacitor,
}

/// Kit whose device models the table holds.
pub const TABLE_KIT: &str = "sky130";

const TABLE: &[(&str, DeviceKind)] = &[
    ("sky130_fd_pr__nfet_", DeviceKind::NChannel),
    ("sky130_fd_pr__special_nfet_", DeviceKind::NChannel),
    ("sky130_fd_pr__pfet_", DeviceKind::PChannel),
    ("sky130_fd_pr__special_pfet_", DeviceKind::PChannel),
    ("sky130_fd_pr__res_", DeviceKind::Resistor),
    ("sky130_fd_pr__diode_", DeviceKind::Diode),
    ("sky130_fd_pr__cap_", DeviceKind::Capacitor),
];

/// Kind of a kit model, or None when the table does not hold it.
pub fn classify(model: &str) -> Option<DeviceKind> {
    let lower = model.to_lowercase();
    TABLE.iter().find(|(prefix, _)| lower.starts_with(prefix)).map(|(_, kind)| *kind)
}

/// Kit of a model name: the part before `_fd_pr__` (`nokit` for `nokit_fd_pr__nfet_01v8`).
pub fn kit_of(model: &str) -> Option<&str> {
    model.find("_fd_pr__").map(|position| &model[..position])
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn kit_models() {
        println!("classifying kit models");
        assert_eq!(classify("sky130_fd_pr__nfet_01v8"), Some(DeviceKind::NChannel));
        assert_eq!(classify("sky130_fd_pr__special_nfet_01v8"), Some(DeviceKind::NChannel));
        assert_eq!(classify("sky130_fd_pr__pfet_01v8_hvt"), Some(DeviceKind::PChannel));
        assert_eq!(classify("sky130_fd_pr__special_pfet_01v8_hvt"), Some(DeviceKind::PChannel));
        assert_eq!(classify("SKY130_FD_PR__NFET_01V8"), Some(DeviceKind::NChannel));
        assert_eq!(classify("sky130_fd_pr__res_generic_po"), Some(DeviceKind::Resistor));
        assert_eq!(classify("sky130_fd_pr__diode_pw2nd_05v5"), Some(DeviceKind::Diode));

        println!("models of another kit are not in the table");
        assert_eq!(classify("nokit_fd_pr__nfet_01v8"), None);
        assert_eq!(kit_of("nokit_fd_pr__nfet_01v8"), Some("nokit"));
        assert_eq!(kit_of("nch"), None);
    }
}
