// uxar command line

use clap::{Parser, Subcommand};
use std::path::PathBuf;
use std::process::ExitCode;

#[derive(Parser)]
#[command(name = "uxar", about = "Characterise sequential standard cells from their transistor netlists")]
struct Cli {
    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand)]
enum Command {
    /// Find a cell's rails, stages, loops, function and arcs from its kit netlist
    Discover {
        cell: String,
        /// netlist to read instead of the kit's
        #[arg(long)]
        netlist: Option<PathBuf>,
        /// folder for CELL.json
        #[arg(long, default_value = uxar::paths::CELLS)]
        out: PathBuf,
        /// confirm each arc with one transient on the extracted netlist
        #[arg(long)]
        confirm: bool,
    },
    /// Simulate every confirmed arc and pin of the cells at one corner
    Characterise {
        #[arg(long, default_value = "tt")]
        corner: String,
        #[arg(required = true)]
        cells: Vec<String>,
    },
    /// Build the corner's model set for the devices of the cells' netlists
    Models {
        #[arg(long, default_value = "tt")]
        corner: String,
        #[arg(required = true)]
        cells: Vec<String>,
    },
    /// Print the CI plan of the cells in core-seconds and fail when it is over budget
    Plan {
        #[arg(long, default_value = "tt")]
        corner: String,
        #[arg(required = true)]
        cells: Vec<String>,
    },
    /// Write the Liberty library of the characterised cells
    Liberty {
        #[arg(long, default_value = "tt")]
        corner: String,
    },
    /// Print a cell's energy by sub-circuit at the middle of each arc's grid, and its leakage by state
    Energy {
        #[arg(long, default_value = "tt")]
        corner: String,
        cell: String,
    },
    /// Run one of the project's own checks
    Check {
        name: String,
        #[arg(long, default_value = "tt")]
        corner: String,
        /// reproduce only: the one cell whose hidden power of `--pin` is run again
        #[arg(long)]
        cell: Option<String>,
        #[arg(long, requires = "cell")]
        pin: Option<String>,
    },
    /// Serve simulation jobs on standard input (started by the pool)
    #[command(hide = true)]
    Worker {
        #[arg(long)]
        index: usize,
        #[arg(long)]
        dir: PathBuf,
    },
}

fn main() -> ExitCode {
    let cli = Cli::parse();
    let outcome = match cli.command {
        Command::Discover { cell, netlist, out, confirm } => {
            uxar::discover::command(&cell, netlist.as_deref(), &out, confirm)
        }
        Command::Characterise { corner, cells } => uxar::characterise::command(&corner, &cells),
        Command::Models { corner, cells } => uxar::spice::models::command(&corner, &cells),
        Command::Plan { corner, cells } => uxar::plan::command(&corner, &cells),
        Command::Liberty { corner } => uxar::library::command(&corner),
        Command::Energy { corner, cell } => uxar::energy::command(&corner, &cell),
        Command::Check { name, corner, cell, pin } => uxar::checks::command(&name, &corner, cell.as_deref(), pin.as_deref()),
        Command::Worker { index, dir } => uxar::pool::worker::main(index, &dir),
    };
    match outcome {
        Ok(()) => ExitCode::SUCCESS,
        Err(failure) => {
            eprintln!("uxar: {}", failure.message);
            ExitCode::from(failure.status)
        }
    }
}
