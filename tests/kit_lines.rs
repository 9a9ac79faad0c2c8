// Top-metal lines of the kit

use std::path::PathBuf;

use wulex::cases::Sweep;
use wulex::eye::{self, AttenuationFrequency, Link, Region, ShuntForm};
use wulex::line::{self, Line};

fn kit_lef() -> PathBuf {
    let root = std::env::var("PDK_ROOT").expect("PDK_ROOT must point at the process kits");
    line::tech_lef_path(line::KIT, Some(&root)).unwrap()
}

#[test]
fn kit_top_metal_constants() {
    println!("kit: TopMetal2 at 2 um and TopMetal1 at 1.64 um");
    let lef = kit_lef();
    let top2 = line::read_layer(&lef, "TopMetal2").unwrap();
    let line = Line::from_layer(&top2, 2.0, 0.5e-6, 0.0).unwrap();
    assert!((line.r - 7250.0).abs() < 1e-6);
    assert!((line.c * 1e12 - 90.06).abs() < 1e-6);
    assert!((line.z0() - 74.5).abs() < 0.05);

    let top1 = line::read_layer(&lef, "TopMetal1").unwrap();
    let line = Line::from_layer(&top1, 1.64, 0.5e-6, 0.0).unwrap();
    assert!((line.r * 1e-3 - 12.8).abs() < 0.01);
    assert!((line.c * 1e12 - 110.85).abs() < 0.01);
    assert!((line.z0() - 67.2).abs() < 0.05);
}

#[test]
fn region_set_fills_both_regions_on_the_ramp() {
    println!("kit: region set of the committed eye sweep");
    let sweep = Sweep::read(std::path::Path::new("tests/cases/eye_sweep.toml")).unwrap();
    let layer = line::read_layer(&kit_lef(), &sweep.region_set.cross_section.layer).unwrap();
    let set = sweep.region_set(&layer).unwrap();
    let (mut two, mut three) = (0, 0);
    for configuration in &set {
        let line = Line::from_layer(
            &layer,
            configuration.cross_section.width_um,
            sweep.inductance(),
            configuration.conductance,
        )
        .unwrap();
        let link = Link::new(
            line,
            configuration.length,
            configuration.termination,
            configuration.bit_time,
            configuration.rise_time,
        )
        .unwrap();
        let eye = eye::evaluate(&link, AttenuationFrequency::Edge, ShuntForm::Published);
        assert!(eye.isi_branch, "{}", configuration.label());
        assert!(eye.jitter > 0.0, "{}", configuration.label());
        match eye.region {
            Region::Two => two += 1,
            Region::Three => three += 1,
            Region::One => panic!("{} is in Region 1", configuration.label()),
        }
    }
    assert_eq!((two, three), (20, 20));
}

#[test]
fn region_set_too_small_fails() {
    let text = std::fs::read_to_string("tests/cases/eye_sweep.toml").unwrap();
    let text = text.replace("per_region = 20", "per_region = 500");
    let sweep = Sweep::parse(&text).unwrap();
    let layer = line::read_layer(&kit_lef(), "TopMetal1").unwrap();
    assert!(sweep.region_set(&layer).is_err());
}
