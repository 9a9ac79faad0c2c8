// Command-line behaviour of wulex

mod common;

use common::wulex;

fn text<'a>(report: &'a str, name: &str) -> &'a str {
    let prefix = format!("{name} = ");
    let line = report
        .lines()
        .find(|line| line.starts_with(&prefix))
        .unwrap_or_else(|| panic!("{name} is missing from:\n{report}"));
    &line[prefix.len()..]
}

fn value(report: &str, name: &str) -> f64 {
    let found = text(report, name);
    found
        .parse()
        .unwrap_or_else(|_| panic!("{name} is not a number: {found}"))
}

/// wulex optimum on 20 mm of 1.64 um TopMetal1, or another length given in `extra`.
#[test]
fn default_link_runs() {
    println!("cli: wulex eye on the default link");
    let (status, out, err) = wulex(&["eye"]);
    assert_eq!(status, 0, "{err}");

    // 2 um TopMetal2: R' = 0.0145/2 um, C' = 3.23e-6 * 2 + 2 * 4.18e-5 pF/um
    assert!((value(&out, "r_ohm_per_mm") - 7.25).abs() < 1e-9);
    assert!((value(&out, "c_ff_per_mm") - 90.06).abs() < 1e-6);

    // Z0 = sqrt(0.5 nH / 90.06 fF), t_tof = 6 mm * sqrt(0.5 nH/mm * 90.06 fF/mm)
    assert!((value(&out, "z0_ohm") - 74.5108).abs() < 1e-3);
    assert!((value(&out, "time_of_flight_ps") - 40.2626).abs() < 1e-3);
    for name in [
        "v_r_v",
        "v_max_v",
        "v_t_v",
        "eye_height_v",
        "jitter_region",
        "jitter_ps",
        "time_opening_ps",
        "eye_area_v",
    ] {
        value(&out, name);
    }
}

#[test]
fn swing_scales_voltages_only() {
    println!("cli: swing of 1.2 V against 1 V");
    let (_, unit, _) = wulex(&["eye"]);
    let (status, scaled, err) = wulex(&["eye", "--swing", "1.2"]);
    assert_eq!(status, 0, "{err}");
    assert!((value(&scaled, "eye_height_v") / value(&unit, "eye_height_v") - 1.2).abs() < 1e-5);
    assert_eq!(value(&scaled, "jitter_ps"), value(&unit, "jitter_ps"));
}

#[test]
fn bad_input_fails_with_a_message() {
    let cases: &[(&[&str], &str)] = &[
        (&["--length", "-3"], "--length -3 is outside 0.1 to 100 mm"),
        (&["--length", "0"], "--length 0 is outside 0.1 to 100 mm"),
        (
            &["--width", "0"],
            "--width 0 is outside 2 to 30 um on TopMetal2",
        ),
        (
            &["--width", "-2"],
            "--width -2 is outside 2 to 30 um on TopMetal2",
        ),
        (
            &["--width", "1"],
            "--width 1 is outside 2 to 30 um on TopMetal2",
        ),
        (
            &["--inductance", "0"],
            "--inductance 0 is outside 0.05 to 5 nH/mm",
        ),
        (&["--inductance", "-0.5"], "--inductance -0.5 is outside"),
        (&["--rate", "-10"], "--rate -10 is outside 0.1 to 100 Gb/s"),
        (&["--rise", "0"], "--rise 0 is outside 0.05 to 0.5 T"),
        (
            &["--termination", "0"],
            "--termination 0 is outside 5 to 4000 ohm",
        ),
        (&["--termination", "-50"], "--termination -50 is outside"),
        (
            &["--conductance", "-0.5"],
            "--conductance -0.5 is outside 0 to 20 S/m",
        ),
        (&["--rise", "1"], "--rise 1 is outside 0.05 to 0.5 T"),
        (&["--rise", "1.5"], "--rise 1.5 is outside"),
        (&["--layer", "nokit_metal"], "nokit_metal"),
        (&["--lef", "tests/cases/no_such.lef"], "no_such.lef"),
        (&["--kit", "nokit"], "nokit"),
        (&["--speed", "10"], "--speed"),
        (&["--length"], "--length"),
        (&["--length", "six"], "six"),
        (&["--at", "dc"], "dc"),
        (&["--rate", "0"], "--rate 0 is outside 0.1 to 100 Gb/s"),
        (&["--swing", "0"], "--swing 0 is outside 0.1 to 5 V"),
        (
            &["--length", "6", "--length", "3"],
            "cannot be used multiple times",
        ),
    ];
    for (args, word) in cases {
        println!("cli: wulex eye {}", args.join(" "));
        let mut full = vec!["eye"];
        full.extend_from_slice(args);
        let (status, out, err) = wulex(&full);
        assert_ne!(status, 0, "{args:?} passed:\n{out}");
        assert!(err.contains(word), "{args:?}: '{word}' is not in: {err}");
    }
}

/// Exit status 2, nothing on standard output, and each word in the message.
fn refused(args: &[&str], words: &[&str]) {
    println!("cli: wulex {}", args.join(" "));
    let (status, out, err) = wulex(args);
    assert_eq!(status, 2, "{args:?} passed:\n{out}");
    assert!(out.is_empty(), "{args:?} printed:\n{out}");
    for word in words {
        assert!(err.contains(word), "{args:?}: '{word}' is not in: {err}");
    }
}

#[test]
fn rate_in_bit_per_second_or_typed_a_thousandfold_small_is_refused() {
    for command in ["eye", "optimum"] {
        refused(
            &[command, "--rate", "10e9"],
            &["--rate 1e10 is outside 0.1 to 100 Gb/s"],
        );
        refused(
            &[command, "--rate", "1e-9"],
            &["--rate 1e-9 is outside 0.1 to 100 Gb/s"],
        );
    }
}

#[test]
fn layer_other_than_top_metal_is_refused() {
    for command in ["eye", "optimum"] {
        refused(
            &[command, "--layer", "Metal1", "--width", "1"],
            &["--layer Metal1 is not a top-metal layer, give TopMetal1 or TopMetal2"],
        );
    }
}

#[test]
fn width_below_the_layer_minimum_is_refused() {
    refused(
        &["eye", "--width", "1.99"],
        &["--width 1.99 is outside 2 to 30 um on TopMetal2"],
    );
    refused(
        &["optimum", "--layer", "TopMetal1", "--width", "1.63"],
        &["--width 1.63 is outside 1.64 to 30 um on TopMetal1"],
    );
    refused(
        &["eye", "--width", "2000"],
        &["--width 2000 is outside 2 to 30 um on TopMetal2"],
    );
}

#[test]
fn garbled_number_is_refused_with_its_range() {
    refused(
        &["eye", "--rate", "10Gb"],
        &["'10Gb'", "--rate", "not a number, give 0.1 to 100 Gb/s"],
    );
    refused(
        &["eye", "--swing", "1.2V"],
        &["'1.2V'", "--swing", "not a number, give 0.1 to 5 V"],
    );
    refused(
        &["optimum", "--terminations", "25:4OO:25"],
        &[
            "--terminations",
            "'4OO'",
            "not a number, give 5 to 4000 ohm",
        ],
    );
}

#[test]
fn slips_of_a_thousand_in_each_unit_are_refused() {
    let cases: &[(&[&str], &str)] = &[
        (
            &["eye", "--length", "6000"],
            "--length 6000 is outside 0.1 to 100 mm",
        ),
        (
            &["eye", "--inductance", "500"],
            "--inductance 500 is outside 0.05 to 5 nH/mm",
        ),
        (
            &["eye", "--rise", "20"],
            "--rise 20 is outside 0.05 to 0.5 T",
        ),
        (
            &["eye", "--conductance", "1000"],
            "--conductance 1000 is outside 0 to 20 S/m",
        ),
        (
            &["eye", "--termination", "0.1"],
            "--termination 0.1 is outside 5 to 4000 ohm",
        ),
        (
            &["eye", "--swing", "1200"],
            "--swing 1200 is outside 0.1 to 5 V",
        ),
        (
            &["optimum", "--conductances", "0:4000:250"],
            "--conductances 0:4000:250 ends at 4000, outside 0 to 20 S/m",
        ),
        (
            &["optimum", "--terminations", "0.025:0.4:0.025"],
            "--terminations 0.025:0.4:0.025 starts at 0.025, outside 5 to 4000 ohm",
        ),
    ];
    for (args, message) in cases {
        refused(args, &[message]);
    }
}

#[test]
fn ends_of_each_range_are_taken() {
    let cases: &[&[&str]] = &[
        &["--rate", "0.1", "--length", "100"],
        &["--rate", "100", "--length", "0.1"],
        &["--width", "30", "--inductance", "0.05", "--rise", "0.5"],
        &[
            "--layer",
            "TopMetal1",
            "--width",
            "1.64",
            "--inductance",
            "5",
            "--rise",
            "0.05",
        ],
        &["--conductance", "0", "--termination", "5", "--swing", "0.1"],
        &[
            "--conductance",
            "20",
            "--termination",
            "4000",
            "--swing",
            "5",
        ],
    ];
    for args in cases {
        let mut full = vec!["eye"];
        full.extend_from_slice(args);
        println!("cli: wulex {}", full.join(" "));
        let (status, out, err) = wulex(&full);
        assert_eq!(status, 0, "{full:?}: {err}");
        assert!(out.contains("eye_area_v = "), "{full:?}:\n{out}");
    }
    println!("cli: wulex optimum over the widest grid");
    let (status, _, err) = wulex(&[
        "optimum",
        "--conductances",
        "0:20:1",
        "--terminations",
        "5:4000:5",
    ]);
    assert_eq!(status, 0, "{err}");
}

#[test]
fn attenuation_frequency_choices() {
    // the high-frequency limit attenuates most, then the edge, then half the bit rate
    let mut alphas = Vec::new();
    for at in ["nyquist", "edge", "limit"] {
        println!("cli: wulex eye --at {at}");
        let (status, out, err) = wulex(&["eye", "--at", at]);
        assert_eq!(status, 0, "{err}");
        alphas.push(value(&out, "alpha_np_per_m"));
    }
    assert!(alphas[0] < alphas[1] && alphas[1] < alphas[2], "{alphas:?}");
}

#[test]
fn unknown_command_fails() {
    let (status, _, err) = wulex(&["plot"]);
    assert_eq!(status, 2);
    assert!(err.contains("plot"));
}

#[test]
fn every_command_answers_help() {
    let commands: &[&[&str]] = &[
        &[],
        &["eye"],
        &["optimum"],
        &["pending"],
        &["bench"],
        &["bench", "ladder"],
        &["bench", "eye"],
        &["bench", "drivers"],
        &["bench", "paths"],
        &["bench", "mapping"],
        &["study"],
        &["study", "convergence"],
        &["study", "distributed"],
        &["study", "optimum"],
        &["study", "liberty-grid"],
        &["study", "liberty-report"],
        &["liberty"],
    ];
    for command in commands {
        let mut args = command.to_vec();
        args.push("--help");
        println!("cli: wulex {}", args.join(" "));
        let (status, out, err) = wulex(&args);
        assert_eq!(status, 0, "{args:?}: {err}");
        assert!(out.contains("Usage"), "{args:?}: no usage in:\n{out}");
    }

    println!("cli: wulex help and wulex alone");
    for args in [&["help"][..], &[]] {
        let (status, out, err) = wulex(args);
        assert_eq!(status, 0, "{args:?}: {err}");
        assert!(out.contains("Usage"), "{args:?}: no usage in:\n{out}");
    }
}

#[test]
fn unknown_option_fails_with_usage_status() {
    let commands: &[&[&str]] = &[
        &["eye"],
        &["optimum"],
        &["pending"],
        &["bench", "ladder"],
        &["bench", "eye"],
        &["bench", "drivers"],
        &["bench", "paths"],
        &["bench", "mapping"],
        &["study", "convergence"],
        &["study", "distributed"],
        &["study", "optimum"],
        &["study", "liberty-grid"],
        &["study", "liberty-report"],
        &["liberty"],
    ];
    for command in commands {
        let mut args = command.to_vec();
        args.push("--no-such-option");
        println!("cli: wulex {}", args.join(" "));
        let (status, out, err) = wulex(&args);
        assert_eq!(status, 2, "{args:?} passed:\n{out}");
        assert!(err.contains("--no-such-option"), "{args:?}: {err}");
    }
}

#[test]
fn transistor_benches_refuse_a_wrong_corner_or_kit() {
    let cases: &[(&[&str], &str)] = &[
        (&["--corner", "nokit"], "corner 'nokit'"),
        (&["--kit", "nokit"], "kit 'nokit'"),
    ];
    for ((options, word), bench) in cases
        .iter()
        .flat_map(|case| [(case, "drivers"), (case, "paths")])
    {
        let mut args = vec!["bench", bench, "--build", "target/tmp/cli_drivers"];
        args.extend_from_slice(options);
        println!("cli: wulex {}", args.join(" "));
        let (status, out, err) = wulex(&args);
        assert_eq!(status, 2, "{args:?} passed:\n{out}");
        assert!(err.contains(word), "{args:?}: '{word}' is not in: {err}");
    }
}

#[test]
fn paths_bench_refuses_a_folder_without_wulex_libraries() {
    let args = [
        "bench",
        "paths",
        "--corner",
        "slow",
        "--build",
        "target/tmp/cli_paths",
        "--libraries",
        "tests/cases",
    ];
    println!("cli: wulex {}", args.join(" "));
    let (status, out, err) = wulex(&args);
    assert_eq!(status, 2, "passed:\n{out}");
    assert!(err.contains("tests/cases/wulex_slow.lib"), "{err}");
    assert!(!out.contains("links timed"), "{out}");
}

#[test]
fn design_bench_refuses_a_missing_library_design_or_top() {
    for (option, value, named) in [
        ("--libraries", "tests/cases", "tests/cases/wulex_fast.lib"),
        (
            "--design",
            "tests/cases/no_such_design.v",
            "no_such_design.v",
        ),
        ("--top", "nosuch", "mapping_design.v has no module nosuch"),
    ] {
        let args = [
            "bench",
            "design",
            "--corner",
            "fast",
            "--build",
            "target/tmp/cli_design",
            option,
            value,
        ];
        println!("cli: wulex {}", args.join(" "));
        let (status, out, err) = wulex(&args);
        assert_eq!(status, 2, "passed:\n{out}");
        assert!(err.contains(named), "{err}");
        assert!(!out.contains("path_worst_error_pct"), "{out}");
    }
}

#[test]
fn pending_list_refuses_an_unmet_accuracy_figure() {
    println!("cli: wulex pending on the committed list");
    let (status, out, err) = wulex(&["pending"]);
    assert_eq!(status, 0, "{err}");
    assert!(out.contains("unbuilt:branching_nets"), "{out}");

    println!("cli: wulex pending with wulex:spec:vmax_dc added");
    let list = std::env::temp_dir().join(format!("wulex_pending_{}", std::process::id()));
    let committed = std::fs::read_to_string("signoff/pending").unwrap();
    std::fs::write(
        &list,
        format!("{committed}wulex:spec:vmax_dc  measured 1.5% at 20 mm\n"),
    )
    .unwrap();
    let (status, _, err) = wulex(&["pending", "--list", list.to_str().unwrap()]);
    std::fs::remove_file(&list).unwrap();
    assert_eq!(status, 1);
    assert!(err.contains("wulex:spec:vmax_dc"), "{err}");
}

#[test]
fn default_link_against_a_hand_calculation() {
    println!("cli: default link against figures worked out step by step");
    let (status, out, err) = wulex(&["eye"]);
    assert_eq!(status, 0, "{err}");
    let near = |name: &str, expected: f64, relative: f64| {
        let got = value(&out, name);
        assert!(
            (got - expected).abs() <= relative * expected.abs(),
            "{name}: {got} against {expected}"
        );
    };

    // alpha close to its limit R'/(2 Z0) + G' Z0/2 = 48.65 + 37.26 Np/m at 17 GHz
    near("alpha_np_per_m", 85.91, 2e-3);

    // n = exp(-85.9 * 0.006) = 0.5973, V_r = n Z_n/(Z_n + 1) with Z_n = 100/74.51
    near("v_r_v", 0.3423, 1e-3);

    // ladder with 1 A in R_t: V3 = 110.875, V2 = 124.16, V1 = 140.15, source current 1.7504 A,
    // so V_src = 140.15 + 85.386 * 1.7504 = 289.61 and V_max = 100/289.61
    near("v_max_v", 0.34530, 1e-4);

    // T - t_r = 80 ps against 2 t_tof = 80.53 ps, so V_T sits just below V_max
    near("v_t_v", 0.34528, 1e-4);
    near("eye_height_v", 0.34526, 1e-4);

    // region 1: (V_max - V_T)/V_r * 20 ps
    assert_eq!(value(&out, "jitter_region"), 1.0);
    near("jitter_ps", 0.00116, 0.05);
}

// wulex optimum

fn topmetal1(extra: &[&str]) -> (i32, String, String) {
    let mut args = vec!["optimum", "--layer", "TopMetal1", "--width", "1.64"];
    if !extra.contains(&"--length") {
        args.extend_from_slice(&["--length", "20"]);
    }
    args.extend_from_slice(extra);
    println!("optimum: wulex {}", args.join(" "));
    wulex(&args)
}

#[test]
fn published_form_has_an_interior_optimum() {
    for rate in ["10", "20"] {
        let (status, out, err) = topmetal1(&["--rate", rate, "--shunts", "published"]);
        assert_eq!(status, 0, "{err}");
        assert_eq!(text(&out, "eye_area_place"), "interior", "{out}");
        assert_eq!(text(&out, "eye_area_sides"), "none", "{out}");
        assert_eq!(text(&out, "per_current_place"), "interior", "{out}");
        assert!(value(&out, "eye_area_v") > value(&out, "per_current_eye_area_v"));
        assert!(
            value(&out, "eye_area_static_current_ma")
                > value(&out, "per_current_static_current_ma")
        );
    }

    // 10 Gb/s on the default grid
    let (_, out, _) = topmetal1(&["--rate", "10"]);
    assert_eq!(value(&out, "eye_area_g_s_per_m"), 0.75);
    assert_eq!(value(&out, "eye_area_termination_ohm"), 200.0);
    assert_eq!(value(&out, "conductance_count"), 17.0);
    assert_eq!(value(&out, "termination_count"), 16.0);
}

#[test]
fn lumped_form_leans_on_the_highest_termination() {
    let (status, out, err) = topmetal1(&["--shunts", "lumped"]);
    assert_eq!(status, 0, "{err}");
    assert_eq!(text(&out, "eye_area_place"), "edge", "{out}");
    assert_eq!(text(&out, "eye_area_sides"), "r_t_max", "{out}");
    assert_eq!(text(&out, "per_current_place"), "interior", "{out}");
}

#[test]
fn default_link_peaks_in_a_corner() {
    println!("optimum: wulex optimum on the default link");
    let (status, out, err) = wulex(&["optimum"]);
    assert_eq!(status, 0, "{err}");
    assert_eq!(text(&out, "layer"), "TopMetal2");
    assert_eq!(text(&out, "eye_area_place"), "corner", "{out}");
    assert_eq!(text(&out, "eye_area_sides"), "g_min,r_t_max", "{out}");
}

#[test]
fn one_point_grid_fails_with_a_message() {
    let (status, out, err) =
        topmetal1(&["--conductances", "1:1:1", "--terminations", "100:100:25"]);
    assert_eq!(status, 2, "{out}");
    assert!(
        err.contains("1 point") && err.contains("at least 2"),
        "{err}"
    );
}

#[test]
fn bad_grids_and_options_fail_with_a_message() {
    let cases: &[(&[&str], &str)] = &[
        (&["--conductances", "0:4:0"], "step"),
        (&["--conductances", "4:0:0.25"], "above"),
        (&["--terminations", "25:four:25"], "four"),
        (
            &["--terminations", "0:400:25"],
            "--terminations 0:400:25 starts at 0, outside 5 to 4000 ohm",
        ),
        (
            &["--conductances", "-1:4:0.25"],
            "--conductances -1:4:0.25 starts at -1, outside 0 to 20 S/m",
        ),
        (&["--conductances", "0:4"], "START:STOP:STEP"),
        (&["--conductance", "1"], "--conductance"),
        (&["--termination", "100"], "--termination"),
        (&["--svg", ""], "--svg"),
        (&["--rate", "0"], "--rate 0 is outside 0.1 to 100 Gb/s"),
        (&["--kit", "nokit"], "nokit"),
    ];
    for (args, word) in cases {
        let (status, out, err) = topmetal1(args);
        assert_eq!(status, 2, "{args:?} passed:\n{out}");
        assert!(err.contains(word), "{args:?}: '{word}' is not in: {err}");
    }
}

#[test]
fn every_eye_closed_names_the_link() {
    let (status, _, err) = topmetal1(&["--length", "50", "--rate", "20"]);
    assert_eq!(status, 2);
    assert!(
        err.contains("every eye of 50 mm of 1.64 um TopMetal1 at 20 Gb/s is closed"),
        "{err}"
    );
}

#[test]
fn contour_map_is_written_or_fails() {
    let dir = std::env::temp_dir().join(format!("wulex_optimum_{}", std::process::id()));
    std::fs::create_dir_all(&dir).unwrap();
    let path = dir.join("map.svg");
    let (status, _, err) = topmetal1(&["--svg", path.to_str().unwrap()]);
    assert_eq!(status, 0, "{err}");
    let svg = std::fs::read_to_string(&path).unwrap();
    std::fs::remove_dir_all(&dir).unwrap();
    assert!(svg.starts_with("<svg") && svg.contains("<polygon") && svg.contains("<circle"));

    let missing = dir.join("no_such_dir").join("map.svg");
    let (status, _, err) = topmetal1(&["--svg", missing.to_str().unwrap()]);
    assert_eq!(status, 1);
    assert!(err.contains("can't write the contour map"), "{err}");
}
