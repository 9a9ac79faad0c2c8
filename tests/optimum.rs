// Command-line behaviour of wulex optimum

use std::process::Command;

fn wulex(args: &[&str]) -> (i32, String, String) {
    let output = Command::new(env!("CARGO_BIN_EXE_wulex"))
        .args(args)
        .output()
        .expect("wulex starts");
    (
        output.status.code().unwrap_or(-1),
        String::from_utf8_lossy(&output.stdout).into_owned(),
        String::from_utf8_lossy(&output.stderr).into_owned(),
    )
}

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
        (&["--terminations", "0:400:25"], "R_t must be positive"),
        (&["--conductances", "-1:4:0.25"], "G'"),
        (&["--conductances", "0:4"], "START:STOP:STEP"),
        (&["--conductance", "1"], "--conductance"),
        (&["--termination", "100"], "--termination"),
        (&["--svg", ""], "--svg"),
        (&["--rate", "0"], "--rate"),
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
    let (status, _, err) = topmetal1(&["--length", "500", "--rate", "20"]);
    assert_eq!(status, 2);
    assert!(
        err.contains("every eye of 500 mm of 1.64 um TopMetal1 at 20 Gb/s is closed"),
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
