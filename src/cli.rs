// Command line

use std::collections::BTreeMap;
use std::path::PathBuf;

use clap::parser::ValueSource;
use clap::{ArgMatches, Args, CommandFactory, FromArgMatches, Parser, Subcommand};

use crate::args::{KitArgs, LinkArgs};
use crate::bench;
use crate::drivers;
use crate::error::Failure;
use crate::eye::{self, Link, ShuntForm};
use crate::liberty;
use crate::limits;
use crate::optimum::{self, OptimumArgs};
use crate::pending;
use crate::spice;

/// Eye, driver and timing models of long IHP SG13G2 top-metal links, proved against ngspice
#[derive(Parser)]
#[command(name = "wulex")]
struct Cli {
    #[command(subcommand)]
    command: Option<Command>,
}

#[derive(Subcommand)]
enum Command {
    /// Closed-form eye of one link (default: 2 um TopMetal2, 6 mm)
    Eye(EyeArgs),

    /// Eye-area optimum over a grid of G' and R_t
    Optimum(OptimumArgs),

    /// Open items, refusing any unmet accuracy figure
    Pending(PendingArgs),

    /// Benches of the model against ngspice
    #[command(subcommand)]
    Bench(BenchCommand),

    /// Studies in ngspice outside CI
    #[command(subcommand)]
    Study(StudyCommand),

    /// Characterise the library cells in ngspice and write NLDM Liberty of each corner
    Liberty(LibertyArgs),
}

/// Options of `wulex liberty`.
#[derive(Args, Debug, Clone, PartialEq)]
pub struct LibertyArgs {
    /// Corner (typ, slow or fast), or all three
    #[arg(long, value_name = "NAME", default_value = "typ")]
    pub corner: String,

    /// Folder of the written libraries, wulex_CORNER.lib
    #[arg(long, value_name = "DIR", default_value = "build/liberty")]
    pub out: PathBuf,

    #[command(flatten)]
    pub grid: GridArgs,
}

/// Options of the Liberty runs that `wulex liberty` and the grid study share.
#[derive(Args, Debug, Clone, PartialEq)]
pub struct GridArgs {
    /// Index grid of the library
    #[arg(
        long,
        value_name = "PATH",
        default_value = "tests/cases/liberty_grid.toml"
    )]
    pub grid: PathBuf,

    /// Open-item list, whose liberty rows leave cells and corners out
    #[arg(long, value_name = "PATH", default_value = "signoff/pending")]
    pub list: PathBuf,

    /// ngspice processes at once [default: the core count]
    #[arg(long, value_name = "N", value_parser = count)]
    pub jobs: Option<usize>,

    /// Process kit
    #[arg(long, value_name = "NAME", default_value = crate::line::KIT)]
    pub kit: String,

    /// Folder of run folders and results
    #[arg(long, value_name = "DIR", default_value = "build")]
    pub build: PathBuf,

    /// Simulate every run again instead of reusing the runs kept in BUILD/runs/reuse
    #[arg(long)]
    pub fresh: bool,
}

#[derive(Subcommand)]
enum BenchCommand {
    /// DC points of the ladder in ngspice against V_max
    Ladder(BenchArgs),

    /// Eye of the CI sample in ngspice against the model
    Eye(EyeBenchArgs),

    /// Logical effort of the driver cells, rings and driver resistance in ngspice
    Drivers(DriversArgs),

    /// Links timed in OpenSTA with SPEF against the same paths in ngspice
    Paths(PathsArgs),

    /// A design mapped by Yosys to each committed library, proved equal to its RTL and read in
    /// OpenSTA
    Mapping(MappingArgs),

    /// Paths of the mapped designs timed in OpenSTA with Wulex's library against ngspice
    Design(DesignArgs),
}

/// Options of the eye bench.
#[derive(Args, Debug, Clone, PartialEq)]
pub struct EyeBenchArgs {
    #[command(flatten)]
    pub bench: BenchArgs,

    /// Also run the links of this hold-out case file at converged settings, for the report
    #[arg(long, value_name = "PATH")]
    pub holdout: Option<PathBuf>,
}

/// Options of the paths bench.
#[derive(Args, Debug, Clone, PartialEq)]
pub struct PathsArgs {
    #[command(flatten)]
    pub drivers: DriversArgs,

    /// Timing set: cells, lengths, ramp and load
    #[arg(
        long,
        value_name = "PATH",
        default_value = "tests/cases/timing_set.toml"
    )]
    pub set: PathBuf,

    /// Folder of Wulex's libraries, wulex_CORNER.lib
    #[arg(long, value_name = "DIR", default_value = "lib")]
    pub libraries: PathBuf,
}

/// Options of the design bench: those of the paths bench, whose timing set gives the input ramp
/// and the load of every output unless the design is a project design with its own, and the
/// design.
#[derive(Args, Debug, Clone, PartialEq)]
pub struct DesignArgs {
    #[command(flatten)]
    pub paths: PathsArgs,

    /// RTL of a combinational design that Yosys maps to Wulex's library of each corner
    /// [default: the project's designs, tests/cases/mapping_design.v, tests/cases/ripple_adder.v
    /// and tests/cases/pin_loaded_paths.v]
    #[arg(long, value_name = "PATH")]
    pub design: Option<PathBuf>,

    /// Top module of the design [default: mapping_design]
    #[arg(long, value_name = "NAME")]
    pub top: Option<String>,
}

/// Options of the mapping bench.
#[derive(Args, Debug, Clone, PartialEq)]
pub struct MappingArgs {
    #[command(flatten)]
    pub bench: BenchArgs,

    /// RTL of the design
    #[arg(
        long,
        value_name = "PATH",
        default_value = "tests/cases/mapping_design.v"
    )]
    pub design: PathBuf,

    /// Top module of the design
    #[arg(long, value_name = "NAME", default_value = "mapping_design")]
    pub top: String,

    /// Folder of the libraries, wulex_CORNER.lib
    #[arg(long, value_name = "DIR", default_value = "lib")]
    pub libraries: PathBuf,
}

/// Options of the drivers bench.
#[derive(Args, Debug, Clone, PartialEq)]
pub struct DriversArgs {
    #[command(flatten)]
    pub bench: BenchArgs,

    /// Corner (typ, slow or fast) [default: $SIGNOFF_CORNER, else typ]
    #[arg(long, value_name = "NAME")]
    pub corner: Option<String>,

    /// Every fit and unseen point, at the given corner or at all three, instead of the CI sample
    #[arg(long)]
    pub full: bool,
}

#[derive(Subcommand)]
enum StudyCommand {
    /// Refine the eye reference until it settles, and write the converged eye of the CI sample
    /// (--reference)
    Convergence(BenchArgs),

    /// The grid with G' spread over every segment
    Distributed(BenchArgs),

    /// The optima of wulex optimum and their neighbours in ngspice
    Optimum(BenchArgs),

    /// Bilinear interpolation of the library's tables at the centre of every grid cell at typ,
    /// adding index values until each lies within half the arcs bound
    LibertyGrid(LibertyGridArgs),

    /// Report of the committed libraries: timing groups, the grid study's worst centre and the
    /// kit medians of a signoff run
    LibertyReport(LibertyReportArgs),
}

/// Options of the Liberty report.
#[derive(Args, Debug, Clone, PartialEq)]
pub struct LibertyReportArgs {
    /// Folder of the libraries, wulex_CORNER.lib
    #[arg(long, value_name = "DIR", default_value = "lib")]
    pub libraries: PathBuf,

    /// Worst centres of the grid study's last round
    #[arg(
        long,
        value_name = "PATH",
        default_value = "build/liberty_grid/centres.csv"
    )]
    pub centres: PathBuf,

    /// Output folder of a signoff run over these libraries
    #[arg(long, value_name = "DIR", default_value = "build/signoff/wulex")]
    pub signoff: PathBuf,

    /// Where to write the report
    #[arg(long, value_name = "PATH", default_value = "doc/results/liberty.md")]
    pub report: PathBuf,
}

/// Options of the Liberty grid study.
#[derive(Args, Debug, Clone, PartialEq)]
pub struct LibertyGridArgs {
    #[command(flatten)]
    pub grid: GridArgs,

    /// Also write the study's report here (always in BUILD/liberty_grid/report.md)
    #[arg(long, value_name = "PATH")]
    pub report: Option<PathBuf>,

    /// Write the settled grid here [default: the grid file itself]
    #[arg(long, value_name = "PATH")]
    pub write: Option<PathBuf>,
}

/// Options of `wulex eye`.
#[derive(Args)]
struct EyeArgs {
    #[command(flatten)]
    link: LinkArgs,

    #[arg(long, value_name = "S_M", default_value = "1")]
    #[arg(value_parser = limits::CONDUCTANCE, allow_negative_numbers = true)]
    #[arg(help = limits::CONDUCTANCE.help("Inserted shunt conductance G'"))]
    conductance: f64,

    #[arg(long, value_name = "OHM", default_value = "100")]
    #[arg(value_parser = limits::TERMINATION, allow_negative_numbers = true)]
    #[arg(help = limits::TERMINATION.help("Termination R_t"))]
    termination: f64,

    #[arg(long, value_name = "V", default_value = "1")]
    #[arg(value_parser = limits::SWING, allow_negative_numbers = true)]
    #[arg(help = limits::SWING.help("Source swing V_s"))]
    swing: f64,
}

/// Options of `wulex pending`.
#[derive(Args)]
struct PendingArgs {
    /// Open-item list
    #[arg(long, value_name = "PATH", default_value = "signoff/pending")]
    list: PathBuf,

    /// Sign-off configuration
    #[arg(long, value_name = "PATH", default_value = "signoff/wulex.toml")]
    config: PathBuf,
}

/// Options of every bench and study.
#[derive(Args, Debug, Clone, PartialEq)]
pub struct BenchArgs {
    /// Eye sweep case file
    #[arg(
        long,
        value_name = "PATH",
        default_value = "tests/cases/eye_sweep.toml"
    )]
    pub cases: PathBuf,

    /// ngspice processes at once [default: the core count]
    #[arg(long, value_name = "N", value_parser = count)]
    pub jobs: Option<usize>,

    #[command(flatten)]
    pub kit: KitArgs,

    /// Folder of run folders and results
    #[arg(long, value_name = "DIR", default_value = "build")]
    pub build: PathBuf,

    /// Also write the run's short report here (always in build/BENCH/report.md)
    #[arg(long, value_name = "PATH")]
    pub report: Option<PathBuf>,

    /// Converged eye of the CI sample
    #[arg(
        long,
        value_name = "PATH",
        default_value = "tests/cases/eye_reference.csv"
    )]
    pub reference: PathBuf,

    /// Open-item list, for the configurations listed by reference error
    #[arg(long, value_name = "PATH", default_value = "signoff/pending")]
    pub list: PathBuf,

    /// Simulate every transistor-level run again instead of reusing the runs kept in
    /// BUILD/runs/reuse (the new runs are kept)
    #[arg(long)]
    pub fresh: bool,
}

/// Run the program and return its exit status.
pub fn run(args: &[String]) -> i32 {
    let mut command = Cli::command();
    let words = std::iter::once("wulex").chain(args.iter().map(String::as_str));
    let parsed = command
        .try_get_matches_from_mut(words)
        .and_then(|matches| Ok((Cli::from_arg_matches(&matches)?, matches)));
    let (cli, matches) = match parsed {
        Ok(parsed) => parsed,
        Err(error) => {
            let _ = error.print();
            return error.exit_code();
        }
    };

    let result = match cli.command {
        None => command
            .print_help()
            .map_err(|e| Failure::Run(format!("can't print help: {e}"))),
        Some(Command::Eye(options)) => eye_command(&options),
        Some(Command::Optimum(options)) => optimum::optimum_command(&options),
        Some(Command::Pending(options)) => pending_command(&options),
        Some(Command::Bench(bench)) => run_bench(bench, command_line(&command, &matches)),
        Some(Command::Study(study)) => run_study(study, command_line(&command, &matches)),
        Some(Command::Liberty(options)) => {
            liberty_command(&options, command_line(&command, &matches))
        }
    };
    match result {
        Ok(()) => 0,
        Err(failure) => {
            eprintln!("wulex: {failure}");
            failure.status()
        }
    }
}

fn run_bench(command: BenchCommand, line: String) -> Result<(), Failure> {
    match command {
        BenchCommand::Ladder(options) => bench::ladder(&kept_inputs(&options, line)?),
        BenchCommand::Eye(options) => {
            let inputs = kept_inputs(&options.bench, line)?;
            match &options.holdout {
                Some(holdout) => bench::holdout::eye_with_holdout(&inputs, holdout),
                None => bench::eye(&inputs),
            }
        }
        BenchCommand::Drivers(options) => bench::drivers::drivers(
            &kept_inputs(&options.bench, line)?,
            &driver_options(&options)?,
        ),
        BenchCommand::Paths(options) => bench::paths::paths(
            &kept_inputs(&options.drivers.bench, line)?,
            &driver_options(&options.drivers)?,
            &options.set,
            &options.libraries,
        ),
        BenchCommand::Design(options) => bench::design::design(
            &kept_inputs(&options.paths.drivers.bench, line)?,
            &driver_options(&options.paths.drivers)?,
            &options.paths.set,
            &options.paths.libraries,
            &bench::design::design_sources(options.design.as_deref(), options.top.as_deref()),
        ),
        BenchCommand::Mapping(options) => bench::mapping::mapping(&bench::mapping::MappingInputs {
            design: options.design,
            top: options.top,
            libraries: options.libraries,
            build: options.bench.build,
            report: options.bench.report,
            command: line,
        }),
    }
}

/// Corner, sample and kit of a bench that simulates transistors.
fn driver_options(options: &DriversArgs) -> Result<bench::drivers::DriverOptions, Failure> {
    let root = std::env::var("PDK_ROOT").ok();
    Ok(bench::drivers::DriverOptions {
        corner: options.corner.clone(),
        full: options.full,
        kit: drivers::Kit::new(&options.bench.kit.kit, root.as_deref())?,
    })
}

fn run_study(command: StudyCommand, line: String) -> Result<(), Failure> {
    match command {
        StudyCommand::Convergence(options) => {
            bench::study::convergence(&kept_inputs(&options, line)?)
        }
        StudyCommand::Distributed(options) => {
            bench::study::distributed(&kept_inputs(&options, line)?)
        }
        StudyCommand::Optimum(options) => {
            bench::study::optimum_check(&kept_inputs(&options, line)?)
        }
        StudyCommand::LibertyReport(options) => liberty::summary::liberty_report(
            &options.libraries,
            &options.centres,
            &options.signoff,
            &line,
            &options.report,
        ),
        StudyCommand::LibertyGrid(options) => liberty::study::study(
            &grid_inputs(&options.grid, line)?,
            options.report.as_deref(),
            options.write.as_deref(),
        ),
    }
}

/// Inputs of the Liberty runs, with their kept runs in BUILD/runs/reuse.
fn grid_inputs(options: &GridArgs, command: String) -> Result<liberty::run::GridInputs, Failure> {
    let jobs = options.jobs.unwrap_or_else(|| {
        std::thread::available_parallelism()
            .map(|n| n.get())
            .unwrap_or(1)
    });
    let root = std::env::var("PDK_ROOT").ok();
    let kit = drivers::Kit::new(&options.kit, root.as_deref())?;
    spice::keep_runs(Some(spice::Store::new(&options.build, options.fresh)));
    Ok(liberty::run::GridInputs {
        grid: options.grid.clone(),
        list: options.list.clone(),
        build: options.build.clone(),
        jobs,
        kit,
        command,
    })
}

fn liberty_command(options: &LibertyArgs, command: String) -> Result<(), Failure> {
    let inputs = grid_inputs(&options.grid, command)?;
    liberty::run::liberty(&inputs, &options.corner, &options.out)
}

/// The command as given, with the options of its last subcommand in name order, for a report.
fn command_line(command: &clap::Command, matches: &ArgMatches) -> String {
    let mut words = vec![command.get_name().to_string()];
    let (mut command, mut matches) = (command, matches);
    while let Some((name, inner)) = matches.subcommand() {
        words.push(name.to_string());
        command = command
            .find_subcommand(name)
            .expect("a matched subcommand is defined");
        matches = inner;
    }

    let mut given = BTreeMap::new();
    for arg in command.get_arguments() {
        let id = arg.get_id().as_str();
        let Some(long) = arg.get_long() else {
            continue;
        };
        if matches.value_source(id) != Some(ValueSource::CommandLine) {
            continue;
        }
        let mut option = format!("--{long}");
        if arg.get_action().takes_values() {
            for value in matches.get_raw(id).into_iter().flatten() {
                option.push(' ');
                option.push_str(&value.to_string_lossy());
            }
        }
        given.insert(long, option);
    }
    words.extend(given.into_values());
    words.join(" ")
}

/// A count above 0, for a value parser.
fn count(text: &str) -> Result<usize, String> {
    match text.parse::<usize>() {
        Ok(n) if n > 0 => Ok(n),
        _ => Err("not a count above 0".to_string()),
    }
}

fn eye_command(options: &EyeArgs) -> Result<(), Failure> {
    let link_options = optimum::LinkOptions::read(&options.link)?;
    let conductance = limits::CONDUCTANCE.check(options.conductance)?;
    let termination = limits::TERMINATION.check(options.termination)?;
    let swing = limits::SWING.check(options.swing)?;

    let lef = options.link.kit.lef()?;
    let link = link_options.link(&lef, conductance, termination)?;
    let eye = eye::evaluate(&link, link_options.at, link_options.form);
    print!(
        "{}",
        eye_report(
            &link_options.layer,
            link_options.width_um,
            &link,
            link_options.form,
            &eye,
            swing
        )
    );
    Ok(())
}

/// The eye's figures as name = value lines, voltages scaled to the swing.
pub fn eye_report(
    layer: &str,
    width: f64,
    link: &Link,
    form: ShuntForm,
    eye: &eye::Eye,
    swing: f64,
) -> String {
    let line = &link.line;
    let frequency = match eye.frequency {
        Some(f) => format!("{:.4}", f / 1e9),
        None => "limit".to_string(),
    };
    let rows: Vec<(&str, String)> = vec![
        ("layer", layer.to_string()),
        ("width_um", format!("{width}")),
        ("length_mm", format!("{}", link.length * 1e3)),
        ("r_ohm_per_mm", format!("{:.4}", line.r * 1e-3)),
        ("c_ff_per_mm", format!("{:.4}", line.c * 1e12)),
        ("l_nh_per_mm", format!("{:.4}", line.l * 1e6)),
        ("g_s_per_m", format!("{}", line.g)),
        ("termination_ohm", format!("{}", link.termination)),
        ("bit_time_ps", format!("{:.4}", link.bit_time * 1e12)),
        ("rise_time_ps", format!("{:.4}", link.rise_time * 1e12)),
        ("swing_v", format!("{swing}")),
        ("z0_ohm", format!("{:.4}", eye.z0)),
        (
            "time_of_flight_ps",
            format!("{:.4}", eye.time_of_flight * 1e12),
        ),
        ("shunt_form", form.name().to_string()),
        ("attenuation_frequency_ghz", frequency),
        ("alpha_np_per_m", format!("{:.4}", eye.alpha)),
        ("n", format!("{:.6}", eye.n)),
        ("v_r_v", format!("{:.6}", eye.v_rise * swing)),
        ("v_max_v", format!("{:.6}", eye.v_max * swing)),
        ("v_t_v", format!("{:.6}", eye.v_t * swing)),
        ("isi_branch", format!("{}", eye.isi_branch)),
        ("eye_height_v", format!("{:.6}", eye.height * swing)),
        ("jitter_region", format!("{}", eye.region.number())),
        ("jitter_ps", format!("{:.4}", eye.jitter * 1e12)),
        ("time_opening_ps", format!("{:.4}", eye.opening * 1e12)),
        (
            "time_opening_ui",
            format!("{:.6}", eye.opening_share(link.bit_time)),
        ),
        (
            "eye_area_v",
            format!("{:.6}", eye.area(link.bit_time) * swing),
        ),
        ("closed", format!("{}", eye.closed)),
    ];
    rows.iter()
        .map(|(name, value)| format!("{name} = {value}\n"))
        .collect()
}

/// Inputs of a bench or study from its options, `command` being its command line for the report.
pub fn bench_inputs(options: &BenchArgs, command: String) -> Result<bench::BenchInputs, Failure> {
    let jobs = options.jobs.unwrap_or_else(|| {
        std::thread::available_parallelism()
            .map(|n| n.get())
            .unwrap_or(1)
    });
    Ok(bench::BenchInputs {
        cases: options.cases.clone(),
        lef: options.kit.lef()?,
        jobs,
        build: options.build.clone(),
        report: options.report.clone(),
        command,
        reference: options.reference.clone(),
        pending: options.list.clone(),
    })
}

/// Inputs of a bench or study whose transistor-level runs are kept in BUILD/runs/reuse.
fn kept_inputs(options: &BenchArgs, command: String) -> Result<bench::BenchInputs, Failure> {
    let inputs = bench_inputs(options, command)?;
    spice::keep_runs(Some(spice::Store::new(&inputs.build, options.fresh)));
    Ok(inputs)
}

fn pending_command(options: &PendingArgs) -> Result<(), Failure> {
    let rows = pending::check(&options.list, &options.config).map_err(Failure::Run)?;
    for row in &rows {
        println!("{:<40} {}", row.key, row.reason);
    }
    println!(
        "pending: {} open items, none of them an accuracy figure",
        rows.len()
    );
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn parse(args: &[&str]) -> (Cli, String) {
        let mut command = Cli::command();
        let matches = command.try_get_matches_from_mut(args).unwrap();
        let line = command_line(&command, &matches);
        (Cli::from_arg_matches(&matches).unwrap(), line)
    }

    #[test]
    fn definitions_hold() {
        Cli::command().debug_assert();
    }

    #[test]
    fn command_line_lists_given_options_in_name_order() {
        let (_, line) = parse(&["wulex", "bench", "eye", "--report", "r.md", "--jobs", "2"]);
        assert_eq!(line, "wulex bench eye --jobs 2 --report r.md");

        let (_, line) = parse(&["wulex", "bench", "ladder", "--lef=a.lef", "--build", "b"]);
        assert_eq!(line, "wulex bench ladder --build b --lef a.lef");

        let (_, line) = parse(&["wulex", "study", "optimum"]);
        assert_eq!(line, "wulex study optimum");
    }

    #[test]
    fn every_bench_and_study_takes_fresh() {
        for words in [
            &["wulex", "bench", "ladder", "--fresh"][..],
            &["wulex", "bench", "eye", "--fresh"],
            &["wulex", "bench", "drivers", "--fresh"],
            &["wulex", "bench", "paths", "--fresh"],
            &["wulex", "bench", "design", "--fresh"],
            &["wulex", "study", "convergence", "--fresh"],
            &["wulex", "study", "distributed", "--fresh"],
            &["wulex", "study", "optimum", "--fresh"],
            &["wulex", "study", "liberty-grid", "--fresh"],
            &["wulex", "liberty", "--fresh"],
        ] {
            let (cli, line) = parse(words);
            let fresh = match cli.command {
                Some(Command::Bench(BenchCommand::Ladder(options)))
                | Some(Command::Study(StudyCommand::Convergence(options)))
                | Some(Command::Study(StudyCommand::Distributed(options)))
                | Some(Command::Study(StudyCommand::Optimum(options))) => options.fresh,
                Some(Command::Bench(BenchCommand::Eye(options))) => options.bench.fresh,
                Some(Command::Bench(BenchCommand::Drivers(options))) => options.bench.fresh,
                Some(Command::Bench(BenchCommand::Paths(options))) => options.drivers.bench.fresh,
                Some(Command::Bench(BenchCommand::Design(options))) => {
                    options.paths.drivers.bench.fresh
                }
                Some(Command::Study(StudyCommand::LibertyGrid(options))) => options.grid.fresh,
                Some(Command::Liberty(options)) => options.grid.fresh,
                _ => panic!("{words:?} is not a bench or study"),
            };
            assert!(fresh, "{words:?}");
            assert!(line.ends_with(" --fresh"), "{line}");
        }
        let (cli, _) = parse(&["wulex", "bench", "ladder"]);
        let Some(Command::Bench(BenchCommand::Ladder(options))) = cli.command else {
            panic!("not the ladder bench");
        };
        assert!(!options.fresh);
    }

    #[test]
    fn eye_bench_takes_a_holdout_file() {
        let (cli, line) = parse(&[
            "wulex",
            "bench",
            "eye",
            "--jobs",
            "2",
            "--holdout",
            "h.toml",
        ]);
        assert_eq!(line, "wulex bench eye --holdout h.toml --jobs 2");
        let Some(Command::Bench(BenchCommand::Eye(options))) = cli.command else {
            panic!("not the eye bench");
        };
        assert_eq!(options.holdout, Some(PathBuf::from("h.toml")));
        assert_eq!(options.bench.jobs, Some(2));

        // without the option the bench runs its CI sample alone
        let (cli, _) = parse(&["wulex", "bench", "eye"]);
        let Some(Command::Bench(BenchCommand::Eye(options))) = cli.command else {
            panic!("not the eye bench");
        };
        assert_eq!(options.holdout, None);
    }

    #[test]
    fn mapping_bench_reads_the_committed_design_and_libraries() {
        let (cli, line) = parse(&["wulex", "bench", "mapping", "--build", "b"]);
        assert_eq!(line, "wulex bench mapping --build b");
        let Some(Command::Bench(BenchCommand::Mapping(options))) = cli.command else {
            panic!("not the mapping bench");
        };
        assert_eq!(
            options.design,
            PathBuf::from("tests/cases/mapping_design.v")
        );
        assert_eq!(options.top, "mapping_design");
        assert_eq!(options.libraries, PathBuf::from("lib"));
        assert_eq!(options.bench.build, PathBuf::from("b"));
    }

    #[test]
    fn bench_inputs_from_defaults() {
        let (cli, line) = parse(&["wulex", "study", "convergence", "--lef", "a.lef"]);
        let Some(Command::Study(StudyCommand::Convergence(options))) = cli.command else {
            panic!("not the convergence study");
        };
        let inputs = bench_inputs(&options, line).unwrap();
        assert_eq!(inputs.cases, PathBuf::from("tests/cases/eye_sweep.toml"));
        assert_eq!(inputs.lef, PathBuf::from("a.lef"));
        assert!(inputs.jobs > 0);
        assert_eq!(inputs.build, PathBuf::from("build"));
        assert_eq!(inputs.report, None);
        assert_eq!(inputs.command, "wulex study convergence --lef a.lef");
        assert_eq!(
            inputs.reference,
            PathBuf::from("tests/cases/eye_reference.csv")
        );
        assert_eq!(inputs.pending, PathBuf::from("signoff/pending"));
    }
}
