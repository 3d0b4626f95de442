// Mapping script on the written library

use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;

fn here() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

/// Run synth/map.ys in a scratch root whose design has `extra` added to the top module.
fn map_with(name: &str, extra: &str) -> (bool, String) {
    let root = Path::new(env!("CARGO_TARGET_TMPDIR")).join(name);
    let _ = fs::remove_dir_all(&root);
    fs::create_dir_all(root.join("synth")).unwrap();
    fs::create_dir_all(root.join("build/lib/tt")).unwrap();
    let library = here().join("build/lib/tt/uxar_tt.lib");
    assert!(library.exists(), "{} is missing: run make library first", library.display());
    fs::copy(&library, root.join("build/lib/tt/uxar_tt.lib")).unwrap();
    fs::copy(here().join("synth/map.ys"), root.join("synth/map.ys")).unwrap();

    // Add the extra logic before the last endmodule, which closes the top module
    let design = fs::read_to_string(here().join("synth/regs.v")).unwrap();
    let at = design.rfind("endmodule").unwrap();
    let changed = format!("{}{}\n{}", &design[..at], extra, &design[at..]);
    fs::write(root.join("synth/regs.v"), changed).unwrap();

    let output = Command::new("yosys").args(["-q", "-s", "synth/map.ys"]).current_dir(&root).output().expect("cannot run yosys");
    let text = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    (output.status.success(), text)
}

#[test]
#[ignore = "needs the written library; make checks runs it"]
fn the_design_maps_and_leftovers_fail() {
    println!("mapping: the design as it stands maps onto the library");
    let (passed, text) = map_with("mapping_clean", "");
    assert!(passed, "{}", text);

    let leftovers = [
        ("asynchronous load", "(* keep *) reg extra; always @(posedge clk or posedge d) if (d) extra <= latch_d; else extra <= enable_d;"),
        ("set and reset", "(* keep *) reg extra; always @(posedge clk or negedge reset_n or posedge d) if (!reset_n) extra <= 0; else if (d) extra <= 1; else extra <= enable_d;"),
        ("latch with a reset", "(* keep *) reg extra; always @* if (!reset_n) extra = 0; else if (latch_enable) extra = d;"),
        ("plain gate", "(* keep *) wire extra = d & latch_d;"),
    ];
    for (what, extra) in leftovers {
        println!("mapping: a design with an unmappable {} fails", what);
        let (passed, text) = map_with("mapping_leftover", extra);
        assert!(!passed, "{} was left unmapped and the script passed:\n{}", what, text);
        let reason = text.lines().rfind(|line| line.starts_with("ERROR")).unwrap_or("no ERROR line");
        println!("  {}", reason);
        assert!(!text.contains("syntax error"), "{}", text);
    }
}
