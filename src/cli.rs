// Command line

use std::collections::BTreeMap;
use std::path::PathBuf;

use crate::bench;
pub use crate::error::Failure;
use crate::eye::{self, Link, ShuntForm};
use crate::line;
use crate::optimum;
use crate::pending;

const USAGE: &str = "\
usage: wulex eye [options]           closed-form eye of one link (default: 2 um TopMetal2, 6 mm)
       wulex bench ladder [options]  DC points of the ladder in ngspice against V_max
       wulex bench eye [options]     eye of the CI sample in ngspice against the model
       wulex study convergence [options]  refine the eye reference until it settles, and write
                                     the converged eye of the CI sample (--reference)
       wulex study distributed [options]  the grid with G' spread over every segment
       wulex study optimum [options]  the optima of wulex optimum and their neighbours in ngspice
       wulex optimum [options]       eye-area optimum over a grid of G' and R_t
       wulex pending [options]       open items, refusing any unmet accuracy figure
       wulex help

eye options:
  --layer NAME          top-metal layer of the kit's technology LEF (TopMetal2)
  --width UM            line width in um (2)
  --length MM           line length in mm (6)
  --inductance NH_MM    L' in nH/mm (0.5)
  --conductance S_M     inserted shunt conductance G' in S/m (1)
  --termination OHM     termination R_t in ohm (100)
  --rate GBPS           bit rate in Gb/s (10)
  --rise SHARE          input edge t_r as a share of the bit time (0.2)
  --swing V             source swing V_s in volts (1)
  --at edge|nyquist|limit  attenuation at 0.34/t_r, at half the bit rate, or its limit (edge)
  --shunts published|lumped  G' spread along the line in V_r as published, or the
                        transmission past the three lumped shunts (published)
  --lef PATH            technology LEF (default: the kit's, below $PDK_ROOT)
  --kit NAME            process kit (ihp-sg13g2)

optimum options:
  --layer, --width, --length, --inductance, --rate, --rise, --at, --shunts, --lef, --kit
                        the link, as for eye
  --conductances START:STOP:STEP  G' grid in S/m (0:4:0.25)
  --terminations START:STOP:STEP  R_t grid in ohm (25:400:25)
  --svg FILE            also write a contour map of the eye area as SVG

pending options:
  --list PATH           open-item list (signoff/pending)
  --config PATH         sign-off configuration (signoff/wulex.toml)

bench options:
  --cases PATH          eye sweep case file (tests/cases/eye_sweep.toml)
  --jobs N              ngspice processes at once (the core count)
  --lef PATH, --kit NAME   as for eye
  --build DIR           folder of run folders and results (build)
  --report PATH         also write the run's short report here (always in build/BENCH/report.md)
  --reference PATH      converged eye of the CI sample (tests/cases/eye_reference.csv)
  --list PATH           open-item list, for the configurations listed by reference error
                        (signoff/pending)
";

/// Run the program and return its exit status.
pub fn run(args: &[String]) -> i32 {
    let result = match args.first().map(String::as_str) {
        None | Some("help") | Some("--help") | Some("-h") => {
            print!("{USAGE}");
            return 0;
        }
        Some("eye") => Options::parse(&args[1..], EYE_OPTIONS).and_then(|o| eye_command(&o)),
        Some("optimum") => Options::parse(&args[1..], optimum::OPTIMUM_OPTIONS)
            .and_then(|o| optimum::optimum_command(&o)),
        Some("pending") => {
            Options::parse(&args[1..], PENDING_OPTIONS).and_then(|o| pending_command(&o))
        }
        Some("study") => match args.get(1).map(String::as_str) {
            Some("convergence") => Options::parse(&args[2..], BENCH_OPTIONS)
                .and_then(|o| bench_command("study convergence", bench::study::convergence, &o)),
            Some("distributed") => Options::parse(&args[2..], BENCH_OPTIONS)
                .and_then(|o| bench_command("study distributed", bench::study::distributed, &o)),
            Some("optimum") => Options::parse(&args[2..], BENCH_OPTIONS)
                .and_then(|o| bench_command("study optimum", bench::study::optimum_check, &o)),
            Some(other) => Err(Failure::Usage(format!("unknown study '{other}'"))),
            None => Err(Failure::Usage(
                "study needs a name (convergence, distributed or optimum)".into(),
            )),
        },
        Some("bench") => match args.get(1).map(String::as_str) {
            Some("ladder") => Options::parse(&args[2..], BENCH_OPTIONS)
                .and_then(|o| bench_command("bench ladder", bench::ladder, &o)),
            Some("eye") => Options::parse(&args[2..], BENCH_OPTIONS)
                .and_then(|o| bench_command("bench eye", bench::eye, &o)),
            Some(other) => Err(Failure::Usage(format!("unknown bench '{other}'"))),
            None => Err(Failure::Usage("bench needs a name (ladder or eye)".into())),
        },
        Some(other) => Err(Failure::Usage(format!("unknown command '{other}'"))),
    };
    match result {
        Ok(()) => 0,
        Err(Failure::Usage(message)) => {
            eprintln!("wulex: {message}\n\n{USAGE}");
            2
        }
        Err(Failure::Input(message)) => {
            eprintln!("wulex: {message}");
            2
        }
        Err(Failure::Run(message)) => {
            eprintln!("wulex: {message}");
            1
        }
    }
}

const EYE_OPTIONS: &[&str] = &[
    "layer",
    "width",
    "length",
    "inductance",
    "conductance",
    "termination",
    "rate",
    "rise",
    "swing",
    "at",
    "shunts",
    "lef",
    "kit",
];
const PENDING_OPTIONS: &[&str] = &["list", "config"];
const BENCH_OPTIONS: &[&str] = &[
    "cases",
    "jobs",
    "lef",
    "kit",
    "report",
    "build",
    "reference",
    "list",
];

/// Options given as --name value pairs.
pub struct Options {
    values: BTreeMap<String, String>,
}

impl Options {
    pub fn parse(args: &[String], known: &[&str]) -> Result<Options, Failure> {
        let mut values = BTreeMap::new();
        let mut rest = args.iter();
        while let Some(arg) = rest.next() {
            let name = arg
                .strip_prefix("--")
                .filter(|name| known.contains(name))
                .ok_or_else(|| Failure::Usage(format!("unknown option '{arg}'")))?;
            let value = rest
                .next()
                .ok_or_else(|| Failure::Usage(format!("option --{name} needs a value")))?;
            if values.insert(name.to_string(), value.clone()).is_some() {
                return Err(Failure::Usage(format!("option --{name} is given twice")));
            }
        }
        Ok(Options { values })
    }

    /// The options in name order, for a report.
    pub fn given(&self) -> String {
        let pairs: Vec<String> = self
            .values
            .iter()
            .map(|(name, value)| format!("--{name} {value}"))
            .collect();
        pairs.join(" ")
    }

    pub fn text(&self, name: &str, default: &str) -> String {
        self.values
            .get(name)
            .cloned()
            .unwrap_or_else(|| default.to_string())
    }

    pub fn number(&self, name: &str, default: f64) -> Result<f64, Failure> {
        match self.values.get(name) {
            None => Ok(default),
            Some(text) => match text.parse::<f64>() {
                Ok(value) if value.is_finite() => Ok(value),
                _ => Err(Failure::Input(format!(
                    "--{name} wants a number, got '{text}'"
                ))),
            },
        }
    }

    /// Technology LEF from --lef, or the kit's below $PDK_ROOT.
    pub fn lef(&self) -> Result<PathBuf, Failure> {
        if let Some(path) = self.values.get("lef") {
            return Ok(PathBuf::from(path));
        }
        let root = std::env::var("PDK_ROOT").ok();
        Ok(line::tech_lef_path(
            &self.text("kit", line::KIT),
            root.as_deref(),
        )?)
    }
}

fn eye_command(options: &Options) -> Result<(), Failure> {
    let link_options = optimum::LinkOptions::read(options)?;
    let conductance = options.number("conductance", 1.0)?;
    let termination = options.number("termination", 100.0)?;
    let swing = options.number("swing", 1.0)?;
    if swing <= 0.0 {
        return Err(Failure::Input(format!(
            "--swing must be positive, got {swing}"
        )));
    }

    let link = link_options.link(&options.lef()?, conductance, termination)?;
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

/// A bench, run on its inputs.
type Bench = fn(&bench::BenchInputs) -> Result<(), Failure>;

/// Runs a bench or study, `command` naming it for its report (for example "bench eye").
fn bench_command(command: &str, run: Bench, options: &Options) -> Result<(), Failure> {
    let line = format!("wulex {command} {}", options.given())
        .trim_end()
        .to_string();
    run(&bench_inputs(options, line)?)
}

/// Inputs of a bench or study from its options.
pub fn bench_inputs(options: &Options, command: String) -> Result<bench::BenchInputs, Failure> {
    let jobs = match options.values.get("jobs") {
        None => std::thread::available_parallelism()
            .map(|n| n.get())
            .unwrap_or(1),
        Some(text) => match text.parse::<usize>() {
            Ok(n) if n > 0 => n,
            _ => {
                return Err(Failure::Input(format!(
                    "--jobs wants a count, got '{text}'"
                )))
            }
        },
    };
    Ok(bench::BenchInputs {
        cases: PathBuf::from(options.text("cases", "tests/cases/eye_sweep.toml")),
        lef: options.lef()?,
        jobs,
        build: PathBuf::from(options.text("build", "build")),
        report: options.values.get("report").map(PathBuf::from),
        command,
        reference: PathBuf::from(options.text("reference", "tests/cases/eye_reference.csv")),
        pending: PathBuf::from(options.text("list", "signoff/pending")),
    })
}

fn pending_command(options: &Options) -> Result<(), Failure> {
    let list = PathBuf::from(options.text("list", "signoff/pending"));
    let config = PathBuf::from(options.text("config", "signoff/wulex.toml"));
    let rows = pending::check(&list, &config).map_err(Failure::Run)?;
    for row in &rows {
        println!("{:<40} {}", row.key, row.reason);
    }
    println!(
        "pending: {} open items, none of them an accuracy figure",
        rows.len()
    );
    Ok(())
}
