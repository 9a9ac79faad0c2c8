// Eye hold-out links

use std::fmt::Write as _;
use std::path::Path;

use super::eye::{self, eye_runs, EyeRun, MISS_PCT};
use super::measured::Refinement;
use super::study::{moves_pct, refine, Series, CONVERGED_PCT};
use super::{listed_keys, write_result, BenchInputs};
use crate::cases::{Holdout, Sweep};
use crate::error::Failure;
use crate::eye::ShuntForm;

/// Key prefix of a hold-out link and model form that misses.
pub const PENDING_PREFIX: &str = "eye_holdout:";

/// One hold-out link at its kept setting, with both model forms.
#[derive(Debug, Clone)]
pub struct HoldoutRun {
    pub eye: EyeRun,
    /// Setting of the kept run, or of the finest run when the link did not settle
    pub setting: Refinement,
    pub settled: bool,
    /// Larger of the height and opening moves from each setting to the next (%)
    pub moves: Vec<f64>,
    /// ngspice time of the kept run's session and of every session of the link (s)
    pub kept_seconds: f64,
    pub total_seconds: f64,
}

impl HoldoutRun {
    /// Key of the link and form in the open-item list, without the prefix.
    pub fn key(&self, form: ShuntForm) -> String {
        format!("{}/{}", self.eye.configuration.key(), form.name())
    }

    /// The kept run's setting, and the moves when the link did not settle.
    pub fn setting_text(&self) -> String {
        if self.settled {
            self.setting.label()
        } else {
            format!(
                "{}, not settled (moves {})",
                self.setting.label(),
                self.moves
                    .iter()
                    .map(|m| format!("{m:.2}%"))
                    .collect::<Vec<_>>()
                    .join(", ")
            )
        }
    }

    /// Open-item row of a form that misses, or None when it passes.
    pub fn pending_row(&self, form: ShuntForm) -> Option<String> {
        if self.eye.misses(form).is_empty() {
            return None;
        }
        Some(format!(
            "{PENDING_PREFIX}{}  The {} model misses ngspice on {} by {} in height and {} in opening, at {}.",
            self.key(form),
            form.name(),
            self.eye.configuration.label(),
            error_text(self.eye.height_error_pct(form)),
            error_text(self.eye.opening_error_pct(form)),
            self.setting_text()
        ))
    }
}

/// An error in percent, or the closure that makes it infinite.
fn error_text(pct: f64) -> String {
    if pct.is_finite() {
        format!("{pct:.1}%")
    } else {
        "an infinite error (closed in one only)".to_string()
    }
}

/// Open-item rows of every link and form that misses, one a line.
pub fn pending_rows(runs: &[HoldoutRun]) -> String {
    let mut text = String::new();
    for run in runs {
        for form in ShuntForm::ALL {
            if let Some(row) = run.pending_row(form) {
                let _ = writeln!(text, "{row}");
            }
        }
    }
    text
}

/// Misses of the run against the hold-out rows of the open-item list.
#[derive(Debug, Clone, Default, PartialEq)]
pub struct ListCheck {
    /// Misses that the list does not name
    pub unlisted: Vec<String>,
    /// Listed links and forms that pass in this run
    pub passing: Vec<String>,
    /// Listed keys that name no link and form of this run
    pub stray: Vec<String>,
}

impl ListCheck {
    pub fn new(runs: &[HoldoutRun], listed: &[String]) -> ListCheck {
        let mut check = ListCheck::default();
        let mut known = Vec::new();
        for run in runs {
            for form in ShuntForm::ALL {
                let key = run.key(form);
                let misses = !run.eye.misses(form).is_empty();
                let named = listed.contains(&key);
                if misses && !named {
                    check.unlisted.push(key.clone());
                }
                if named && !misses {
                    check.passing.push(key.clone());
                }
                known.push(key);
            }
        }
        check.stray = listed
            .iter()
            .filter(|key| !known.contains(key))
            .cloned()
            .collect();
        check
    }

    pub fn agrees(&self) -> bool {
        self.unlisted.is_empty() && self.passing.is_empty() && self.stray.is_empty()
    }

    /// Sentences for the report, one a line.
    pub fn text(&self) -> String {
        if self.agrees() {
            return "The misses of this run are exactly the hold-out rows of the open-item list.\n"
                .to_string();
        }
        let mut text = String::new();
        for (keys, what) in [
            (
                &self.unlisted,
                "misses in this run and is not in the open-item list",
            ),
            (
                &self.passing,
                "is in the open-item list and passes in this run",
            ),
            (
                &self.stray,
                "is in the open-item list and names no link of this run",
            ),
        ] {
            for key in keys {
                let _ = writeln!(text, "- {PENDING_PREFIX}{key} {what}.");
            }
        }
        text
    }
}

/// Runs each hold-out link from the coarsest setting until its eye settles, and returns the
/// report section. The rows of its misses go to build/eye/holdout_pending_rows.txt.
pub fn holdout_section(
    inputs: &BenchInputs,
    holdout_path: &Path,
    holdout: &Holdout,
) -> Result<String, Failure> {
    let links = holdout.links();
    let lef = inputs.lef.as_path();
    let sweep = Sweep::read(&inputs.cases)?;
    println!(
        "holdout: {} links from {}",
        links.len(),
        holdout_path.display()
    );

    // converged ngspice eye of each link
    let mut series: Vec<Series> = links.iter().cloned().map(Series::new).collect();
    let (settings, costs) = refine(
        &sweep,
        lef,
        &mut series,
        inputs.jobs,
        &inputs.build.join("runs/holdout"),
        holdout.doublings,
    )?;
    let mut runs = Vec::new();
    for one in &series {
        let level = one.settled.unwrap_or(one.runs.len() - 1);
        let eye = eye_runs(&sweep, lef, std::slice::from_ref(&one.runs[level]))?.remove(0);
        runs.push(HoldoutRun {
            eye,
            setting: settings[level],
            settled: one.settled.is_some(),
            moves: moves_pct(&one.measured()),
            kept_seconds: one.runs[level].session_seconds,
            total_seconds: one.runs.iter().map(|r| r.session_seconds).sum(),
        });
    }

    // rows of the misses against the committed list
    let eyes: Vec<EyeRun> = runs.iter().map(|r| r.eye.clone()).collect();
    write_result(&inputs.build.join("eye/holdout.csv"), &eye::csv(&eyes))?;
    let rows_path = inputs.build.join("eye/holdout_pending_rows.txt");
    write_result(&rows_path, &pending_rows(&runs))?;
    let listed = listed_keys(&inputs.pending, PENDING_PREFIX)?;
    let check = ListCheck::new(&runs, &listed);
    println!(
        "holdout: rows written to {}; {} misses not listed, {} listed that pass, {} listed that name no link",
        rows_path.display(),
        check.unlisted.len(),
        check.passing.len(),
        check.stray.len()
    );
    print!("{}", check.text());

    // the report section
    let mut text = String::from("\n## Hold-out links\n\n");
    let _ = writeln!(
        text,
        "The hold-out case file ({}) holds {} links off the eye sweep grid, each with its own \
         cross-section and L', and R' and C' from the kit's LEF. They are not part of the CI \
         sample or its medians. Each link was simulated on the three-shunt line from the \
         coarsest setting ({}) with the segments doubled and the maximum step halved together, \
         and the first run past the CI setting whose eye height and time opening moved by under \
         {CONVERGED_PCT}% from the run before was kept, by the rule of the convergence study. A \
         link that had not settled after {} doublings is shown at its finest run. \
         Both model forms were compared with the kept run, and an error above {MISS_PCT}% in \
         height or opening is a miss. The session times are those of the ngspice sessions that \
         ran the link, which it shares with any link of the same cross-section, L' and \
         setting.\n",
        holdout_path.display(),
        links.len(),
        Refinement::COARSEST.label(),
        holdout.doublings
    );
    text.push_str(
        "| form | link | height model | height ngspice | height error (%) | opening model (ps) | \
         opening ngspice (ps) | opening error (%) | kept run | session time, kept run / all runs (s) |\n\
         |---|---|---|---|---|---|---|---|---|---|\n",
    );
    for form in ShuntForm::ALL {
        for run in &runs {
            let model = run.eye.model(form);
            let _ = writeln!(
                text,
                "| {} | {} | {:.4} | {:.4} | {:.1} | {:.2} | {:.2} | {:.1} | {} | {:.1} / {:.1} |",
                form.name(),
                run.eye.configuration.label(),
                model.height,
                run.eye.ngspice.height,
                run.eye.height_error_pct(form),
                model.opening * 1e12,
                run.eye.ngspice.opening * 1e12,
                run.eye.opening_error_pct(form),
                run.setting_text(),
                run.kept_seconds,
                run.total_seconds
            );
        }
    }
    let misses = |form| {
        runs.iter()
            .filter(|r| !r.eye.misses(form).is_empty())
            .count()
    };
    let _ = writeln!(
        text,
        "\n{} of {} links miss with the published form and {} with the lumped form.\n",
        misses(ShuntForm::Published),
        runs.len(),
        misses(ShuntForm::Lumped)
    );
    for cost in &costs {
        let _ = writeln!(text, "{}", cost.sentence(inputs.jobs, "links"));
    }
    text.push('\n');
    text.push_str(&check.text());

    println!(
        "holdout_links = {}\nholdout_published_misses = {}\nholdout_lumped_misses = {}\nholdout_unlisted = {}\nholdout_listed_passing = {}",
        runs.len(),
        misses(ShuntForm::Published),
        misses(ShuntForm::Lumped),
        check.unlisted.len(),
        check.passing.len() + check.stray.len()
    );
    Ok(text)
}

/// Eye bench with the hold-out links of `holdout_path` as the last section of its report.
pub fn eye_with_holdout(inputs: &BenchInputs, holdout_path: &Path) -> Result<(), Failure> {
    // read the links before the CI sample runs, so that a bad file fails at once
    let holdout = Holdout::read(holdout_path)?;
    listed_keys(&inputs.pending, PENDING_PREFIX)?;
    eye::eye_with(inputs, || holdout_section(inputs, holdout_path, &holdout))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::bench::measured::Measured;
    use crate::eye::{evaluate, AttenuationFrequency, Link};
    use crate::line::Line;
    use std::path::PathBuf;

    const HOLDOUT: &str = include_str!("../../tests/cases/eye_holdout.toml");

    // The first hold-out link, with ngspice set to the lumped form's eye.
    fn run() -> HoldoutRun {
        let configuration = Holdout::parse(HOLDOUT).unwrap().links().remove(0);
        let line = Line::new(2900.0, 0.3e-6, 4.0, 9.975e-11).unwrap();
        let link = Link::new(
            line,
            configuration.length,
            configuration.termination,
            configuration.bit_time,
            configuration.rise_time,
        )
        .unwrap();
        let published = evaluate(&link, AttenuationFrequency::Edge, ShuntForm::Published);
        let lumped = evaluate(&link, AttenuationFrequency::Edge, ShuntForm::Lumped);
        let ngspice = Measured {
            v_max: lumped.v_max,
            height: lumped.height,
            delay: 0.0,
            jitter: lumped.jitter,
            opening: lumped.opening,
            crossings: 100,
            closed: false,
        };
        HoldoutRun {
            eye: EyeRun {
                configuration,
                published,
                lumped,
                ngspice,
                nseg: 224,
                log: PathBuf::from("ngspice.log"),
            },
            setting: Refinement {
                segment_factor: 4,
                steps_per_bit: 400,
            },
            settled: true,
            moves: vec![3.0, 1.5, 0.5],
            kept_seconds: 20.0,
            total_seconds: 30.0,
        }
    }

    const KEY: &str = "TopMetal2_5um_l0.3nh_g4_rt50_20mm_20gbps";

    #[test]
    fn row_of_each_form_that_misses() {
        let run = run();
        assert!(run.eye.height_error_pct(ShuntForm::Published) > MISS_PCT);
        let rows = pending_rows(&[run]);
        assert_eq!(rows.lines().count(), 1, "{rows}");
        let row = rows.lines().next().unwrap();
        assert!(
            row.starts_with(&format!(
                "{PENDING_PREFIX}{KEY}/published  The published model"
            )),
            "{row}"
        );
        assert!(
            row.ends_with("at 4x segments, maximum step T/400."),
            "{row}"
        );
        assert!(crate::pending::has_percent(row), "{row}");

        // the list accepts the row against the committed configuration
        let parsed = crate::pending::parse(&rows).unwrap();
        let config = std::fs::read_to_string("signoff/wulex.toml").unwrap();
        let refused = crate::pending::refused(&parsed, &config, "wulex", Path::new(".")).unwrap();
        assert!(refused.is_empty(), "{refused:?}");
    }

    #[test]
    fn miss_just_past_the_limit() {
        let mut run = run();
        let ngspice = run.eye.ngspice.height;
        run.eye.published.opening = run.eye.ngspice.opening;
        run.eye.published.height = ngspice * 1.19999;
        assert!(pending_rows(std::slice::from_ref(&run)).is_empty());
        run.eye.published.height = ngspice * 1.20001;
        assert_eq!(pending_rows(std::slice::from_ref(&run)).lines().count(), 1);
        run.eye.published.height = ngspice * 0.79999;
        assert_eq!(pending_rows(std::slice::from_ref(&run)).lines().count(), 1);
    }

    #[test]
    fn closed_in_one_only_and_unsettled_are_stated() {
        let mut run = run();
        run.eye.ngspice.closed = true;
        run.settled = false;
        let rows = pending_rows(&[run]);
        assert_eq!(rows.lines().count(), 2, "{rows}");
        assert!(
            rows.contains("an infinite error (closed in one only)"),
            "{rows}"
        );
        assert!(
            rows.contains("not settled (moves 3.00%, 1.50%, 0.50%)"),
            "{rows}"
        );
    }

    #[test]
    fn list_against_the_run() {
        let runs = [run()];
        let published = format!("{KEY}/published");
        let lumped = format!("{KEY}/lumped");

        // a miss that the list does not name
        let check = ListCheck::new(&runs, &[]);
        assert_eq!(check.unlisted, [published.as_str()]);
        assert!(!check.agrees());
        assert!(check.text().contains("is not in the open-item list"));

        // exactly the misses
        let check = ListCheck::new(&runs, std::slice::from_ref(&published));
        assert!(check.agrees(), "{check:?}");

        // a listed form that passes, and a key of no link, in both orders
        for listed in [
            vec![
                lumped.clone(),
                published.clone(),
                "nokit/published".to_string(),
            ],
            vec![
                "nokit/published".to_string(),
                published.clone(),
                lumped.clone(),
            ],
        ] {
            let check = ListCheck::new(&runs, &listed);
            assert!(check.unlisted.is_empty());
            assert_eq!(check.passing, [lumped.as_str()]);
            assert_eq!(check.stray, ["nokit/published"]);
        }
    }
}
