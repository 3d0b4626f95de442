// Liberty parse time

use std::path::PathBuf;
use std::time::Instant;

fn main() {
    let path = match std::env::args().nth(1) {
        Some(path) => PathBuf::from(path),
        None => {
            let corner = uxar::kit::corner("tt").expect("corner tt");
            uxar::kit::shipped_liberty(corner).unwrap_or_else(|error| panic!("{}", error))
        }
    };

    // time the read and parse of the whole file
    let start = Instant::now();
    let library = uxar::liberty::parser::read(&path).unwrap_or_else(|error| panic!("{}", error));
    let elapsed = start.elapsed().as_secs_f64();
    println!("{}: {} cells parsed in {:.3} s", path.display(), library.groups_of("cell").count(), elapsed);
}
