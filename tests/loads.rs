// Load times of many decks in one process
//
// Needs the built cells and the model set (make characterise), so it is
// ignored by `cargo test`. It measures, it does not judge: run it with
// `cargo test --release --test loads -- --ignored --nocapture` for the figures
// of the characterisation guide.

use std::path::PathBuf;
use std::time::Instant;
use uxar::ngspice::Session;

const CELLS: [&str; 6] = [
    "sky130_fd_sc_hd__dfrtp_1",
    "sky130_fd_sc_hd__sdfxtp_1",
    "sky130_fd_sc_hd__edfxtp_1",
    "sky130_fd_sc_hd__dlxtp_1",
    "sky130_fd_sc_hd__dlclkp_1",
    "sky130_fd_sc_hd__sdlclkp_4",
];

/// The harness decks of the six cells, then the first ones again, `count` loads in all.
fn decks(count: usize, section: bool) -> Vec<PathBuf> {
    let decks: Vec<PathBuf> = CELLS
        .iter()
        .cycle()
        .take(count)
        .map(|cell| {
            let deck = uxar::paths::deck_path("tt", cell);
            if section { uxar::paths::section_deck_path(&deck) } else { deck }
        })
        .collect();
    for deck in &decks {
        assert!(deck.exists(), "{} is missing: run make characterise and uxar check models first", deck.display());
    }
    decks
}

/// Load the decks one after another in one process and print each time.
fn load_all(what: &str, decks: &[PathBuf]) {
    let mut session = Session::start().unwrap();
    session.command("set num_threads=1").unwrap();
    let mut seconds = Vec::new();
    for deck in decks {
        let started = Instant::now();
        session.load(deck).unwrap();
        seconds.push(format!("{:.3}", started.elapsed().as_secs_f64()));
        println!("loads: {} in {} s", deck.display(), seconds.last().unwrap());
    }
    println!("loads: {} {:?}", what, seconds);
}

#[test]
#[ignore]
fn ten_decks_on_the_model_set_in_one_process() {
    println!("loads: ten harness decks on the model set, one after another in one process");
    load_all("model set", &decks(10, false));
}

/// Four decks, as each further one of the whole section loads more slowly.
#[test]
#[ignore]
fn four_decks_on_the_whole_section_in_one_process() {
    println!("loads: four harness decks on the kit's whole tt section, one after another in one process");
    load_all("whole section", &decks(4, true));
}
