// Eye-area optimum

use std::fmt;
use std::path::{Path, PathBuf};

use plotters::prelude::*;

use crate::args::LinkArgs;
use crate::error::Failure;
use crate::eye::{self, AttenuationFrequency, Link, ShuntForm};
use crate::ladder;
use crate::limits::{self, Range};
use crate::line::{self, Line};

/// Default G' grid (S/m).
pub const DEFAULT_CONDUCTANCES: &str = "0:4:0.25";

/// Default R_t grid (ohm).
pub const DEFAULT_TERMINATIONS: &str = "25:400:25";

/// Options of `wulex optimum`.
#[derive(clap::Args, Debug, Clone, PartialEq)]
pub struct OptimumArgs {
    #[command(flatten)]
    pub link: LinkArgs,

    #[arg(
        long,
        help = limits::CONDUCTANCE_GRID.help("G' grid"),
        value_name = "START:STOP:STEP",
        default_value = DEFAULT_CONDUCTANCES,
        allow_hyphen_values = true
    )]
    pub conductances: String,

    #[arg(
        long,
        help = limits::TERMINATION_GRID.help("R_t grid"),
        value_name = "START:STOP:STEP",
        default_value = DEFAULT_TERMINATIONS,
        allow_hyphen_values = true
    )]
    pub terminations: String,

    /// Also write a contour map of the eye area as SVG
    #[arg(long, value_name = "FILE")]
    pub svg: Option<PathBuf>,
}

/// Most values that one grid range may hold.
pub const MAX_RANGE_VALUES: usize = 1000;

/// Bands of eye area in the contour map.
pub const MAP_BANDS: usize = 10;

#[derive(Debug, Clone, PartialEq)]
pub struct OptimumError(pub String);

impl fmt::Display for OptimumError {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        f.write_str(&self.0)
    }
}

impl std::error::Error for OptimumError {}

impl From<OptimumError> for Failure {
    fn from(error: OptimumError) -> Self {
        Failure::Input(error.0)
    }
}

fn fail<T>(message: impl Into<String>) -> Result<T, OptimumError> {
    Err(OptimumError(message.into()))
}

/// Values START, START + STEP, ... up to STOP from `START:STOP:STEP`, START and STOP within the
/// range of the option.
///
/// STOP must lie on the step within 1e-9 of a step, and is included.
pub fn parse_range(text: &str, range: &Range) -> Result<Vec<f64>, OptimumError> {
    let option = range.option;
    let parts: Vec<&str> = text.split(':').collect();
    if parts.len() != 3 {
        return fail(format!("--{option} wants START:STOP:STEP, got '{text}'"));
    }
    let mut numbers = [0.0; 3];
    for (number, part) in numbers.iter_mut().zip(&parts) {
        *number = match part.trim().parse::<f64>() {
            Ok(value) if value.is_finite() => value,
            _ => {
                return fail(format!(
                    "--{option}: '{part}' in '{text}' is not a number, give {}",
                    range.span()
                ))
            }
        };
    }
    let [start, stop, step] = numbers;
    for (end, value) in [("starts", start), ("ends", stop)] {
        if !range.contains(value) {
            return fail(format!(
                "--{option} {text} {end} at {}, outside {}",
                limits::shown(value),
                range.span()
            ));
        }
    }
    if step <= 0.0 {
        return fail(format!(
            "--{option}: the step must be positive, got {step} in '{text}'"
        ));
    }
    if start > stop {
        return fail(format!(
            "--{option}: the start {start} is above the stop {stop} in '{text}'"
        ));
    }

    // count before building, so a tiny step can't fill memory
    let steps = ((stop - start) / step + 1e-9).floor();
    if steps + 1.0 > MAX_RANGE_VALUES as f64 {
        return fail(format!(
            "--{option}: '{text}' gives {} values, more than {MAX_RANGE_VALUES}",
            steps + 1.0
        ));
    }
    let last = start + steps * step;
    if (stop - last).abs() > 1e-9 * step.max(stop.abs()) {
        return fail(format!(
            "--{option}: the stop {stop} in '{text}' is not the start plus whole steps; the last step falls on {}",
            limits::shown((last * 1e9).round() / 1e9)
        ));
    }
    Ok((0..=steps as usize)
        .map(|index| start + index as f64 * step)
        .collect())
}

/// A grid point by its G' and R_t indices.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Point {
    pub conductance: usize,
    pub termination: usize,
}

/// Where a point lies in the grid.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Place {
    Interior,
    /// On one side of the grid
    Edge,
    /// On a side in G' and a side in R_t
    Corner,
}

impl Place {
    pub fn name(&self) -> &'static str {
        match self {
            Place::Interior => "interior",
            Place::Edge => "edge",
            Place::Corner => "corner",
        }
    }
}

/// G' values (S/m) and R_t values (ohm), each strictly increasing.
///
/// Points run in G' order, and within one G' in R_t order.
#[derive(Debug, Clone, PartialEq)]
pub struct Grid {
    conductances: Vec<f64>,
    terminations: Vec<f64>,
}

impl Grid {
    pub fn new(conductances: Vec<f64>, terminations: Vec<f64>) -> Result<Grid, OptimumError> {
        rising(&conductances, "G'", "S/m")?;
        rising(&terminations, "R_t", "ohm")?;
        if let Some(g) = conductances.iter().find(|g| **g < 0.0) {
            return fail(format!(
                "G' must be zero or positive, got {g} S/m in the grid"
            ));
        }
        if let Some(rt) = terminations.iter().find(|rt| **rt <= 0.0) {
            return fail(format!("R_t must be positive, got {rt} ohm in the grid"));
        }
        let points = conductances.len() * terminations.len();
        if points < 2 {
            return fail(format!(
                "the grid holds {points} point{}, and an optimum needs at least 2",
                if points == 1 { "" } else { "s" }
            ));
        }
        Ok(Grid {
            conductances,
            terminations,
        })
    }

    pub fn conductances(&self) -> &[f64] {
        &self.conductances
    }

    pub fn terminations(&self) -> &[f64] {
        &self.terminations
    }

    /// Number of points.
    pub fn len(&self) -> usize {
        self.conductances.len() * self.terminations.len()
    }

    /// Always false, because a grid holds at least two points.
    pub fn is_empty(&self) -> bool {
        self.len() == 0
    }

    /// Point at a position in grid order.
    pub fn point(&self, index: usize) -> Point {
        Point {
            conductance: index / self.terminations.len(),
            termination: index % self.terminations.len(),
        }
    }

    /// Position of a point in grid order.
    pub fn index(&self, point: Point) -> usize {
        point.conductance * self.terminations.len() + point.termination
    }

    pub fn conductance(&self, point: Point) -> f64 {
        self.conductances[point.conductance]
    }

    pub fn termination(&self, point: Point) -> f64 {
        self.terminations[point.termination]
    }

    /// Sides of the grid that a point lies on, as g_min, g_max, r_t_min and r_t_max.
    ///
    /// An axis of one value puts every point on both of its sides.
    pub fn sides(&self, point: Point) -> Vec<&'static str> {
        let mut sides = Vec::new();
        if point.conductance == 0 {
            sides.push("g_min");
        }
        if point.conductance + 1 == self.conductances.len() {
            sides.push("g_max");
        }
        if point.termination == 0 {
            sides.push("r_t_min");
        }
        if point.termination + 1 == self.terminations.len() {
            sides.push("r_t_max");
        }
        sides
    }

    pub fn place(&self, point: Point) -> Place {
        let sides = self.sides(point);
        let on_g = sides.iter().any(|side| side.starts_with("g_"));
        let on_rt = sides.iter().any(|side| side.starts_with("r_t_"));
        match (on_g, on_rt) {
            (false, false) => Place::Interior,
            (true, true) => Place::Corner,
            _ => Place::Edge,
        }
    }

    /// In-grid neighbours of a point: G' down, G' up, R_t down, R_t up.
    pub fn neighbours(&self, point: Point) -> Vec<Point> {
        let (g, r) = (point.conductance, point.termination);
        [
            (g.checked_sub(1), Some(r)),
            (Some(g + 1), Some(r)),
            (Some(g), r.checked_sub(1)),
            (Some(g), Some(r + 1)),
        ]
        .into_iter()
        .filter_map(|(g, r)| {
            Some(Point {
                conductance: g?,
                termination: r?,
            })
        })
        .filter(|p| {
            p.conductance < self.conductances.len() && p.termination < self.terminations.len()
        })
        .collect()
    }
}

fn rising(values: &[f64], what: &str, unit: &str) -> Result<(), OptimumError> {
    if let Some(bad) = values.iter().find(|v| !v.is_finite()) {
        return fail(format!(
            "{what} grid value {bad} {unit} is not a finite number"
        ));
    }
    for pair in values.windows(2) {
        if pair[1] <= pair[0] {
            return fail(format!(
                "{what} grid values must rise strictly, got {} {unit} after {} {unit}",
                pair[1], pair[0]
            ));
        }
    }
    Ok(())
}

/// The greatest figure of a grid and where it lies.
#[derive(Debug, Clone, PartialEq)]
pub struct Optimum {
    pub point: Point,
    pub conductance: f64,
    pub termination: f64,
    pub value: f64,
    pub place: Place,
}

/// Pick the greatest of one figure per grid point, given in grid order.
///
/// A tie goes to the first point in grid order. Only a positive figure can be picked.
pub fn best(grid: &Grid, values: &[f64]) -> Result<Optimum, OptimumError> {
    if values.len() != grid.len() {
        return fail(format!(
            "{} figures for a grid of {} points",
            values.len(),
            grid.len()
        ));
    }
    if let Some(index) = values.iter().position(|v| !v.is_finite()) {
        return fail(format!(
            "the figure at grid point {index} is {}, not a number",
            values[index]
        ));
    }
    let mut greatest: Option<usize> = None;
    for (index, &value) in values.iter().enumerate() {
        if value > 0.0 && greatest.is_none_or(|best| value > values[best]) {
            greatest = Some(index);
        }
    }
    let index = greatest
        .ok_or_else(|| OptimumError("no point of the grid has a positive figure".into()))?;
    let point = grid.point(index);
    Ok(Optimum {
        point,
        conductance: grid.conductance(point),
        termination: grid.termination(point),
        value: values[index],
        place: grid.place(point),
    })
}

/// Eye and static current at one grid point, per volt of swing.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Sample {
    /// Eye area (V), 0 for a closed eye
    pub area: f64,
    /// DC current of the source for a driven 1 (A)
    pub current: f64,
    pub closed: bool,
}

impl Sample {
    /// Eye area per static current (V/mA).
    pub fn area_per_current(&self) -> f64 {
        self.area / (self.current * 1e3)
    }
}

/// The model at every point of a grid.
#[derive(Debug, Clone, PartialEq)]
pub struct Survey {
    pub grid: Grid,
    /// One sample per point, in grid order
    pub samples: Vec<Sample>,
}

impl Survey {
    pub fn areas(&self) -> Vec<f64> {
        self.samples.iter().map(|s| s.area).collect()
    }

    pub fn areas_per_current(&self) -> Vec<f64> {
        self.samples.iter().map(Sample::area_per_current).collect()
    }

    pub fn open_eyes(&self) -> usize {
        self.samples.iter().filter(|s| !s.closed).count()
    }
}

/// Evaluate the eye at every grid point, with G' and R_t of the base link replaced.
///
/// A closed eye counts as area 0, so that no optimum lands on an eye that the closure
/// rule rejects.
pub fn survey(grid: &Grid, base: &Link, at: AttenuationFrequency, form: ShuntForm) -> Survey {
    let mut samples = Vec::with_capacity(grid.len());
    for &g in &grid.conductances {
        for &rt in &grid.terminations {
            let link = Link {
                line: Line { g, ..base.line },
                termination: rt,
                ..*base
            };
            let eye = eye::evaluate(&link, at, form);
            let current = ladder::source_current(&link.line, link.length, rt, link.line.z0());
            samples.push(Sample {
                area: if eye.closed {
                    0.0
                } else {
                    eye.area(link.bit_time)
                },
                current,
                closed: eye.closed,
            });
        }
    }
    Survey {
        grid: grid.clone(),
        samples,
    }
}

/// Optima of eye area and of eye area per static current.
#[derive(Debug, Clone, PartialEq)]
pub struct Design {
    pub area: Optimum,
    pub per_current: Optimum,
}

/// Find both optima of a survey, naming the link when no eye is open.
pub fn optima(survey: &Survey, link_name: &str) -> Result<Design, OptimumError> {
    if survey.open_eyes() == 0 {
        let grid = &survey.grid;
        return fail(format!(
            "every eye of {link_name} is closed on the grid (G' {} to {} S/m, R_t {} to {} ohm)",
            plain(grid.conductances[0]),
            plain(*grid.conductances.last().unwrap()),
            plain(grid.terminations[0]),
            plain(*grid.terminations.last().unwrap()),
        ));
    }
    Ok(Design {
        area: best(&survey.grid, &survey.areas())?,
        per_current: best(&survey.grid, &survey.areas_per_current())?,
    })
}

/// Link options shared with `wulex eye`, without G' and R_t.
#[derive(Debug, Clone, PartialEq)]
pub struct LinkOptions {
    pub layer: String,
    pub width_um: f64,
    pub length_mm: f64,
    pub inductance_nh_per_mm: f64,
    pub rate_gbps: f64,
    pub rise_share: f64,
    pub at: AttenuationFrequency,
    pub form: ShuntForm,
}

impl LinkOptions {
    pub fn read(options: &LinkArgs) -> Result<LinkOptions, Failure> {
        let link = LinkOptions {
            layer: options.layer.clone(),
            width_um: options.width,
            length_mm: options.length,
            inductance_nh_per_mm: options.inductance,
            rate_gbps: options.rate,
            rise_share: options.rise,
            at: options.at,
            form: options.shunts,
        };
        link.check()?;
        Ok(link)
    }

    // Check each value in the unit that the user typed, before any conversion to SI.
    fn check(&self) -> Result<(), Failure> {
        if !line::TOP_METALS.contains(&self.layer.as_str()) {
            return Err(Failure::Input(format!(
                "--layer {} is not a top-metal layer, give {}",
                self.layer,
                line::TOP_METALS.join(" or ")
            )));
        }
        limits::LENGTH.check(self.length_mm)?;
        limits::INDUCTANCE.check(self.inductance_nh_per_mm)?;
        limits::RATE.check(self.rate_gbps)?;
        limits::RISE.check(self.rise_share)?;
        Ok(())
    }

    /// The link in words, such as "6 mm of 2 um TopMetal2 at 10 Gb/s".
    pub fn name(&self) -> String {
        format!(
            "{} mm of {} um {} at {} Gb/s",
            plain(self.length_mm),
            plain(self.width_um),
            self.layer,
            plain(self.rate_gbps)
        )
    }

    /// The link with a stated G' and R_t, its line read from the technology LEF.
    pub fn link(&self, lef: &Path, conductance: f64, termination: f64) -> Result<Link, Failure> {
        let layer = line::read_layer(lef, &self.layer)?;
        limits::width(&layer)
            .check(self.width_um)
            .map_err(|e| Failure::Input(format!("{e} on {}", layer.name)))?;
        let line = Line::from_layer(
            &layer,
            self.width_um,
            self.inductance_nh_per_mm * 1e-6,
            conductance,
        )?;
        let bit_time = 1e-9 / self.rate_gbps;
        Ok(Link::new(
            line,
            self.length_mm * 1e-3,
            termination,
            bit_time,
            self.rise_share * bit_time,
        )?)
    }
}

/// Run `wulex optimum`.
pub fn optimum_command(options: &OptimumArgs) -> Result<(), Failure> {
    let link_options = LinkOptions::read(&options.link)?;
    let grid = Grid::new(
        parse_range(&options.conductances, &limits::CONDUCTANCE_GRID)?,
        parse_range(&options.terminations, &limits::TERMINATION_GRID)?,
    )?;

    // model over the grid
    let lef = options.link.kit.lef()?;
    let base = link_options.link(&lef, grid.conductances[0], grid.terminations[0])?;
    let survey = survey(&grid, &base, link_options.at, link_options.form);
    let design = optima(&survey, &link_options.name())?;

    print!(
        "{}",
        report(
            &link_options,
            &base,
            &options.conductances,
            &options.terminations,
            &survey,
            &design
        )
    );
    if let Some(svg) = &options.svg {
        let title = format!(
            "Eye area of {}, {} shunts",
            link_options.name(),
            link_options.form.name()
        );
        write_contour_map(svg, &survey, &design, &title).map_err(|e| Failure::Run(e.0))?;
    }
    Ok(())
}

/// The link, the grid and both optima as name = value lines.
pub fn report(
    link_options: &LinkOptions,
    base: &Link,
    conductances: &str,
    terminations: &str,
    survey: &Survey,
    design: &Design,
) -> String {
    let grid = &survey.grid;
    let line = &base.line;
    let sample = |optimum: &Optimum| survey.samples[grid.index(optimum.point)];
    let sides = |optimum: &Optimum| {
        let sides = grid.sides(optimum.point);
        if sides.is_empty() {
            "none".to_string()
        } else {
            sides.join(",")
        }
    };
    let area = &design.area;
    let per_current = &design.per_current;
    let rows: Vec<(&str, String)> = vec![
        ("layer", link_options.layer.clone()),
        ("width_um", plain(link_options.width_um)),
        ("length_mm", plain(link_options.length_mm)),
        ("r_ohm_per_mm", format!("{:.4}", line.r * 1e-3)),
        ("c_ff_per_mm", format!("{:.4}", line.c * 1e12)),
        ("l_nh_per_mm", format!("{:.4}", line.l * 1e6)),
        ("z0_ohm", format!("{:.4}", line.z0())),
        ("bit_time_ps", format!("{:.4}", base.bit_time * 1e12)),
        ("rise_time_ps", format!("{:.4}", base.rise_time * 1e12)),
        ("shunt_form", link_options.form.name().to_string()),
        ("attenuation_at", at_name(link_options.at).to_string()),
        ("conductances_s_per_m", conductances.to_string()),
        ("conductance_count", grid.conductances.len().to_string()),
        ("terminations_ohm", terminations.to_string()),
        ("termination_count", grid.terminations.len().to_string()),
        ("open_eyes", survey.open_eyes().to_string()),
        ("eye_area_g_s_per_m", plain(area.conductance)),
        ("eye_area_termination_ohm", plain(area.termination)),
        ("eye_area_v", format!("{:.6}", area.value)),
        (
            "eye_area_static_current_ma",
            format!("{:.4}", sample(area).current * 1e3),
        ),
        ("eye_area_place", area.place.name().to_string()),
        ("eye_area_sides", sides(area)),
        ("per_current_g_s_per_m", plain(per_current.conductance)),
        (
            "per_current_termination_ohm",
            plain(per_current.termination),
        ),
        ("per_current_v_per_ma", format!("{:.6}", per_current.value)),
        (
            "per_current_eye_area_v",
            format!("{:.6}", sample(per_current).area),
        ),
        (
            "per_current_static_current_ma",
            format!("{:.4}", sample(per_current).current * 1e3),
        ),
        ("per_current_place", per_current.place.name().to_string()),
        ("per_current_sides", sides(per_current)),
    ];
    rows.iter()
        .map(|(name, value)| format!("{name} = {value}\n"))
        .collect()
}

fn at_name(at: AttenuationFrequency) -> &'static str {
    match at {
        AttenuationFrequency::Edge => "edge",
        AttenuationFrequency::Nyquist => "nyquist",
        AttenuationFrequency::Limit => "limit",
    }
}

/// A number without float noise or trailing zeros.
fn plain(value: f64) -> String {
    let text = format!("{value:.9}");
    let text = text.trim_end_matches('0').trim_end_matches('.');
    if text == "-0" {
        "0".to_string()
    } else {
        text.to_string()
    }
}

/// Corners of grid cell (i, j) counterclockwise, with their values.
fn cell(xs: &[f64], ys: &[f64], values: &[f64], i: usize, j: usize) -> [((f64, f64), f64); 4] {
    let at = |a: usize, b: usize| ((xs[a], ys[b]), values[a * ys.len() + b]);
    [at(i, j), at(i + 1, j), at(i + 1, j + 1), at(i, j + 1)]
}

fn crossing(p: (f64, f64), vp: f64, q: (f64, f64), vq: f64, level: f64) -> (f64, f64) {
    let t = (level - vp) / (vq - vp);
    (p.0 + t * (q.0 - p.0), p.1 + t * (q.1 - p.1))
}

/// Part of one cell at or above a level, interpolated linearly along the cell's sides.
///
/// At a saddle the part joins the corners above the level, the same choice as
/// `contour_segments`.
fn cell_above(corners: &[((f64, f64), f64); 4], level: f64) -> Vec<(f64, f64)> {
    let mut polygon = Vec::new();
    for k in 0..4 {
        let (p, vp) = corners[k];
        let (q, vq) = corners[(k + 1) % 4];
        if vp >= level {
            polygon.push(p);
        }
        if (vp >= level) != (vq >= level) {
            polygon.push(crossing(p, vp, q, vq, level));
        }
    }
    polygon
}

/// Regions at or above a level, one polygon per grid cell that reaches it.
///
/// `values` run in grid order, `xs` outer and `ys` inner.
pub fn regions_above(xs: &[f64], ys: &[f64], values: &[f64], level: f64) -> Vec<Vec<(f64, f64)>> {
    let mut regions = Vec::new();
    for i in 0..xs.len().saturating_sub(1) {
        for j in 0..ys.len().saturating_sub(1) {
            let polygon = cell_above(&cell(xs, ys, values, i, j), level);
            if polygon.len() >= 3 {
                regions.push(polygon);
            }
        }
    }
    regions
}

/// Contour line segments at a level by marching squares, `values` in grid order.
///
/// A saddle cell is cut around its corners below the level.
pub fn contour_segments(
    xs: &[f64],
    ys: &[f64],
    values: &[f64],
    level: f64,
) -> Vec<[(f64, f64); 2]> {
    let mut segments = Vec::new();
    for i in 0..xs.len().saturating_sub(1) {
        for j in 0..ys.len().saturating_sub(1) {
            let corners = cell(xs, ys, values, i, j);

            // crossings on the sides in counterclockwise order
            let mut crossings = Vec::new();
            for k in 0..4 {
                let (p, vp) = corners[k];
                let (q, vq) = corners[(k + 1) % 4];
                if (vp >= level) != (vq >= level) {
                    crossings.push(crossing(p, vp, q, vq, level));
                }
            }
            match crossings.len() {
                2 => segments.push([crossings[0], crossings[1]]),
                4 if corners[0].1 >= level => {
                    segments.push([crossings[0], crossings[1]]);
                    segments.push([crossings[2], crossings[3]]);
                }
                4 => {
                    segments.push([crossings[1], crossings[2]]);
                    segments.push([crossings[3], crossings[0]]);
                }
                _ => {}
            }
        }
    }
    segments
}

/// Colour of a band, from white for the lowest to dark blue for the highest.
fn band_colour(band: usize) -> RGBColor {
    let share = band as f64 / (MAP_BANDS - 1) as f64;
    let mix = |light: f64, dark: f64| (light + (dark - light) * share).round() as u8;
    RGBColor(mix(255.0, 8.0), mix(255.0, 48.0), mix(255.0, 107.0))
}

/// Contour map of eye area over G' and R_t as SVG text.
pub fn contour_svg(survey: &Survey, design: &Design, title: &str) -> Result<String, OptimumError> {
    let grid = &survey.grid;
    let (xs, ys) = (&grid.conductances, &grid.terminations);
    if xs.len() < 2 || ys.len() < 2 {
        return fail("the contour map needs at least two values of G' and two of R_t");
    }
    let areas = survey.areas();
    let top = design.area.value;
    let levels: Vec<f64> = (1..MAP_BANDS)
        .map(|band| top * band as f64 / MAP_BANDS as f64)
        .collect();
    let drawing = |e: &dyn fmt::Display| OptimumError(format!("contour map: {e}"));

    let mut text = String::new();
    {
        let root = SVGBackend::with_string(&mut text, (900, 620)).into_drawing_area();
        root.fill(&WHITE).map_err(|e| drawing(&e))?;
        let (map_area, key_area) = root.split_horizontally(760);
        let x_range = xs[0]..xs[xs.len() - 1];
        let y_range = ys[0]..ys[ys.len() - 1];
        let mut chart = ChartBuilder::on(&map_area)
            .caption(title, ("sans-serif", 22))
            .margin(12)
            .x_label_area_size(45)
            .y_label_area_size(75)
            .build_cartesian_2d(x_range.clone(), y_range.clone())
            .map_err(|e| drawing(&e))?;
        chart
            .configure_mesh()
            .disable_mesh()
            .x_desc("G' (S/m)")
            .y_desc("R_t (ohm)")
            .x_label_formatter(&|g| plain(*g))
            .y_label_formatter(&|rt| plain(*rt))
            .label_style(("sans-serif", 15))
            .axis_desc_style(("sans-serif", 18))
            .draw()
            .map_err(|e| drawing(&e))?;

        // lowest band under everything
        chart
            .draw_series(std::iter::once(Rectangle::new(
                [(x_range.start, y_range.start), (x_range.end, y_range.end)],
                band_colour(0).filled(),
            )))
            .map_err(|e| drawing(&e))?;

        // higher bands painted over lower ones
        for (band, &level) in levels.iter().enumerate().map(|(k, l)| (k + 1, l)) {
            let regions = regions_above(xs, ys, &areas, level);
            chart
                .draw_series(
                    regions
                        .into_iter()
                        .map(|polygon| Polygon::new(polygon, band_colour(band).filled())),
                )
                .map_err(|e| drawing(&e))?;
        }

        // contour lines
        for &level in &levels {
            let segments = contour_segments(xs, ys, &areas, level);
            chart
                .draw_series(segments.into_iter().map(|segment| {
                    PathElement::new(segment.to_vec(), RGBColor(60, 60, 60).stroke_width(1))
                }))
                .map_err(|e| drawing(&e))?;
        }

        // optima
        let marks = [
            (&design.area, "eye area optimum", RED),
            (&design.per_current, "per static current", MAGENTA),
        ];
        for (optimum, label, colour) in marks {
            let at = (optimum.conductance, optimum.termination);
            let mark = EmptyElement::at(at)
                + Circle::new((0, 0), 6, colour.stroke_width(3))
                + Text::new(label.to_string(), (9, -18), ("sans-serif", 17).into_font());
            chart
                .draw_series(std::iter::once(mark))
                .map_err(|e| drawing(&e))?;
        }

        // colour key
        let mut key = ChartBuilder::on(&key_area)
            .margin_top(42)
            .margin_bottom(57)
            .margin_right(12)
            .y_label_area_size(70)
            .build_cartesian_2d(0.0..1.0, 0.0..top)
            .map_err(|e| drawing(&e))?;
        key.configure_mesh()
            .disable_mesh()
            .disable_x_axis()
            .y_desc("eye area (V per V of swing)")
            .y_label_formatter(&|area| plain(*area))
            .label_style(("sans-serif", 13))
            .axis_desc_style(("sans-serif", 16))
            .draw()
            .map_err(|e| drawing(&e))?;
        key.draw_series((0..MAP_BANDS).map(|band| {
            let low = top * band as f64 / MAP_BANDS as f64;
            let high = top * (band + 1) as f64 / MAP_BANDS as f64;
            Rectangle::new([(0.0, low), (1.0, high)], band_colour(band).filled())
        }))
        .map_err(|e| drawing(&e))?;
        key.draw_series(std::iter::once(Rectangle::new(
            [(0.0, 0.0), (1.0, top)],
            BLACK.stroke_width(1),
        )))
        .map_err(|e| drawing(&e))?;

        root.present().map_err(|e| drawing(&e))?;
    }
    Ok(text)
}

/// Write the contour map of eye area to a file.
pub fn write_contour_map(
    path: &Path,
    survey: &Survey,
    design: &Design,
    title: &str,
) -> Result<(), OptimumError> {
    let text = contour_svg(survey, design, title)?;
    std::fs::write(path, text).map_err(|e| {
        OptimumError(format!(
            "can't write the contour map {}: {e}",
            path.display()
        ))
    })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::limits::{CONDUCTANCE_GRID as CONDUCTANCES, TERMINATION_GRID as TERMINATIONS};

    fn grid(conductances: &[f64], terminations: &[f64]) -> Grid {
        Grid::new(conductances.to_vec(), terminations.to_vec()).unwrap()
    }

    fn at(conductance: usize, termination: usize) -> Point {
        Point {
            conductance,
            termination,
        }
    }

    /// A 4 x 5 table, 0.1 everywhere but the stated peaks.
    fn table(peaks: &[(Point, f64)]) -> (Grid, Vec<f64>) {
        let grid = grid(&[0.0, 1.0, 2.0, 3.0], &[25.0, 50.0, 75.0, 100.0, 125.0]);
        let mut values = vec![0.1; grid.len()];
        for (point, value) in peaks {
            values[grid.index(*point)] = *value;
        }
        (grid, values)
    }

    fn topmetal1_link(length_mm: f64, rate_gbps: f64) -> Link {
        let line = Line::new(12_800.0, 0.5e-6, 0.0, 110.85e-12).unwrap();
        let bit = 1e-9 / rate_gbps;
        Link::new(line, length_mm * 1e-3, 100.0, bit, 0.2 * bit).unwrap()
    }

    #[test]
    fn ranges_include_both_ends() {
        assert_eq!(
            parse_range("0:1:0.25", &CONDUCTANCES).unwrap(),
            vec![0.0, 0.25, 0.5, 0.75, 1.0]
        );
        assert_eq!(parse_range("25:100:25", &TERMINATIONS).unwrap().len(), 4);
        assert_eq!(parse_range("0:0.3:0.1", &CONDUCTANCES).unwrap().len(), 4);
        assert_eq!(parse_range("5:5:1", &TERMINATIONS).unwrap(), vec![5.0]);
        assert_eq!(parse_range("10:25:5", &TERMINATIONS).unwrap().len(), 4);
    }

    #[test]
    fn garbled_ranges_fail() {
        let cases = [
            ("0:4:0", "step"),
            ("0:4:0.3", "falls on 3.9"),
            ("0:4:-0.25", "step"),
            ("4:0:0.25", "above"),
            ("0:four:0.25", "'four'"),
            ("0:4", "START:STOP:STEP"),
            ("0:4:0.25:1", "START:STOP:STEP"),
            ("", "START:STOP:STEP"),
            ("0::0.25", "not a number"),
            ("nan:4:1", "'nan'"),
            ("0:inf:1", "'inf'"),
        ];
        for (text, word) in cases {
            let error = parse_range(text, &CONDUCTANCES).unwrap_err();
            assert!(error.0.contains(word), "'{text}': {error}");
            assert!(error.0.contains("--conductances"), "'{text}': {error}");
        }
        let error = parse_range("10:24:5", &TERMINATIONS).unwrap_err();
        assert!(error.0.contains("falls on 20"), "{error}");
    }

    #[test]
    fn grid_ends_stay_within_the_stated_ranges() {
        // both ends of each grid, just inside and just past the range
        for (text, count) in [
            ("0:20:0.5", 41),
            ("1e-12:1e-12:0.5", 1),
            ("19.99999998:19.99999998:0.5", 1),
        ] {
            assert_eq!(
                parse_range(text, &CONDUCTANCES).unwrap().len(),
                count,
                "{text}"
            );
        }
        for (text, count) in [
            ("5:4000:5", 800),
            ("5.000001:5.000001:5", 1),
            ("3999.99:3999.99:5", 1),
        ] {
            assert_eq!(
                parse_range(text, &TERMINATIONS).unwrap().len(),
                count,
                "{text}"
            );
        }
        let cases = [
            (
                &CONDUCTANCES,
                "-1e-12:4:0.25",
                "--conductances -1e-12:4:0.25 starts at -1e-12",
            ),
            (
                &CONDUCTANCES,
                "0:20.00001:0.5",
                "--conductances 0:20.00001:0.5 ends at 20.00001",
            ),
            (
                &CONDUCTANCES,
                "0:4000:250",
                "--conductances 0:4000:250 ends at 4000",
            ),
            (
                &TERMINATIONS,
                "4.99999:400:25",
                "--terminations 4.99999:400:25 starts at 4.99999",
            ),
            (
                &TERMINATIONS,
                "25:4000.001:25",
                "--terminations 25:4000.001:25 ends at 4000.001",
            ),
            (
                &TERMINATIONS,
                "0.025:0.4:0.025",
                "--terminations 0.025:0.4:0.025 starts at 0.025",
            ),
        ];
        for (range, text, start) in cases {
            let error = parse_range(text, range).unwrap_err();
            assert!(error.0.starts_with(start), "{error}");
            assert!(
                error.0.ends_with(&format!(", outside {}", range.span())),
                "{error}"
            );
        }
        let error = parse_range("25:four:25", &TERMINATIONS).unwrap_err();
        assert!(
            error.0.ends_with("is not a number, give 5 to 4000 ohm"),
            "{error}"
        );
    }

    #[test]
    fn range_value_limit() {
        let at_limit = format!("5:{}:1", MAX_RANGE_VALUES + 4);
        assert_eq!(
            parse_range(&at_limit, &TERMINATIONS).unwrap().len(),
            MAX_RANGE_VALUES
        );
        let past = format!("5:{}:1", MAX_RANGE_VALUES + 5);
        let error = parse_range(&past, &TERMINATIONS).unwrap_err();
        assert!(error.0.contains("more than"), "{error}");
        assert!(parse_range("0:1:1e-300", &CONDUCTANCES).is_err());
    }

    #[test]
    fn empty_and_one_point_grids_fail() {
        let error = Grid::new(vec![], vec![100.0]).unwrap_err();
        assert!(error.0.contains("holds 0 points"), "{error}");
        let error = Grid::new(vec![1.0], vec![]).unwrap_err();
        assert!(error.0.contains("holds 0 points"), "{error}");
        let error = Grid::new(vec![1.0], vec![100.0]).unwrap_err();
        assert!(
            error.0.contains("holds 1 point,") && error.0.contains("at least 2"),
            "{error}"
        );
        assert_eq!(Grid::new(vec![1.0], vec![100.0, 200.0]).unwrap().len(), 2);
        assert_eq!(Grid::new(vec![0.0, 1.0], vec![100.0]).unwrap().len(), 2);
    }

    #[test]
    fn bad_grid_values_fail() {
        let cases = [
            (vec![0.0, 1.0, 1.0], vec![100.0], "rise strictly"),
            (vec![1.0, 0.5], vec![100.0], "rise strictly"),
            (vec![0.0, 1.0], vec![200.0, 100.0], "rise strictly"),
            (vec![-0.5, 1.0], vec![100.0], "G' must be zero or positive"),
            (vec![0.0, 1.0], vec![0.0, 100.0], "R_t must be positive"),
            (vec![0.0, 1.0], vec![-50.0, 100.0], "R_t must be positive"),
            (vec![0.0, f64::NAN], vec![100.0], "finite"),
            (vec![0.0], vec![100.0, f64::INFINITY], "finite"),
        ];
        for (conductances, terminations, word) in cases {
            let error = Grid::new(conductances.clone(), terminations.clone()).unwrap_err();
            assert!(
                error.0.contains(word),
                "{conductances:?} {terminations:?}: {error}"
            );
        }
        assert!(Grid::new(vec![0.0, 1e-9], vec![1e-9, 100.0]).is_ok());
    }

    #[test]
    fn higher_peak_wins_in_both_orders() {
        let (low, high) = (at(1, 1), at(2, 3));
        let (grid, values) = table(&[(low, 0.5), (high, 0.7)]);
        let optimum = best(&grid, &values).unwrap();
        assert_eq!(optimum.point, high);
        assert_eq!(optimum.value, 0.7);

        let (grid, values) = table(&[(low, 0.7), (high, 0.5)]);
        let optimum = best(&grid, &values).unwrap();
        assert_eq!(optimum.point, low);
        assert_eq!((optimum.conductance, optimum.termination), (1.0, 50.0));
        assert_eq!(optimum.place, Place::Interior);
    }

    #[test]
    fn tie_goes_to_the_first_in_grid_order() {
        let (grid, values) = table(&[(at(1, 3), 0.6), (at(2, 1), 0.6)]);
        assert_eq!(best(&grid, &values).unwrap().point, at(1, 3));
        let (grid, values) = table(&[(at(2, 1), 0.6), (at(1, 3), 0.6 - 1e-12)]);
        assert_eq!(best(&grid, &values).unwrap().point, at(2, 1));
    }

    #[test]
    fn edge_and_corner_peaks() {
        let cases = [
            (at(0, 2), Place::Edge, vec!["g_min"]),
            (at(3, 2), Place::Edge, vec!["g_max"]),
            (at(1, 0), Place::Edge, vec!["r_t_min"]),
            (at(2, 4), Place::Edge, vec!["r_t_max"]),
            (at(0, 0), Place::Corner, vec!["g_min", "r_t_min"]),
            (at(3, 4), Place::Corner, vec!["g_max", "r_t_max"]),
            (at(3, 0), Place::Corner, vec!["g_max", "r_t_min"]),
            (at(2, 2), Place::Interior, vec![]),
        ];
        for (peak, place, sides) in cases {
            let (grid, values) = table(&[(peak, 0.9)]);
            let optimum = best(&grid, &values).unwrap();
            assert_eq!(optimum.point, peak);
            assert_eq!(optimum.place, place, "{peak:?}");
            assert_eq!(grid.sides(peak), sides, "{peak:?}");
        }
    }

    #[test]
    fn one_value_axis_puts_every_point_on_a_side() {
        let grid = grid(&[1.0], &[25.0, 50.0, 75.0]);
        assert_eq!(grid.place(at(0, 1)), Place::Edge);
        assert_eq!(grid.place(at(0, 0)), Place::Corner);
        assert_eq!(grid.neighbours(at(0, 1)).len(), 2);
    }

    #[test]
    fn neighbours_of_interior_edge_and_corner_points() {
        let (grid, _) = table(&[]);
        assert_eq!(
            grid.neighbours(at(1, 2)),
            vec![at(0, 2), at(2, 2), at(1, 1), at(1, 3)]
        );
        assert_eq!(
            grid.neighbours(at(0, 2)),
            vec![at(1, 2), at(0, 1), at(0, 3)]
        );
        assert_eq!(
            grid.neighbours(at(2, 4)),
            vec![at(1, 4), at(3, 4), at(2, 3)]
        );
        assert_eq!(grid.neighbours(at(0, 0)), vec![at(1, 0), at(0, 1)]);
        assert_eq!(grid.neighbours(at(3, 4)), vec![at(2, 4), at(3, 3)]);
    }

    #[test]
    fn garbled_or_empty_tables_fail() {
        let (grid, mut values) = table(&[]);
        values.pop();
        assert!(best(&grid, &values).unwrap_err().0.contains("19 figures"));

        let (grid, mut values) = table(&[]);
        values[7] = f64::NAN;
        assert!(best(&grid, &values).unwrap_err().0.contains("not a number"));

        let (grid, _) = table(&[]);
        let error = best(&grid, &vec![0.0; grid.len()]).unwrap_err();
        assert!(error.0.contains("no point"), "{error}");
    }

    #[test]
    fn survey_of_a_topmetal1_link() {
        let grid = grid(&[0.0, 1.0, 2.0], &[50.0, 100.0, 200.0]);
        let base = topmetal1_link(20.0, 10.0);
        let survey = survey(
            &grid,
            &base,
            AttenuationFrequency::Edge,
            ShuntForm::Published,
        );
        assert_eq!(survey.samples.len(), 9);

        // G' = 0 and R_t = 100: the static current is V_max/R_t
        let sample = survey.samples[grid.index(at(0, 1))];
        let link = Link {
            termination: 100.0,
            ..base
        };
        let eye = eye::evaluate(&link, AttenuationFrequency::Edge, ShuntForm::Published);
        assert!((sample.current / (eye.v_max / 100.0) - 1.0).abs() < 1e-12);
        assert!((sample.area - eye.area(base.bit_time)).abs() < 1e-15);

        // shunts draw more current at the same R_t
        assert!(survey.samples[grid.index(at(2, 1))].current > sample.current);
        let design = optima(&survey, "20 mm of 1.64 um TopMetal1 at 10 Gb/s").unwrap();
        assert!(design.area.value > 0.0);
    }

    #[test]
    fn every_eye_closed_fails_naming_the_link() {
        // 0.5 m of TopMetal1 at 20 Gb/s settles to almost nothing within a bit
        let grid = grid(&[0.0, 4.0], &[25.0, 50.0]);
        let base = topmetal1_link(500.0, 20.0);
        let survey = survey(
            &grid,
            &base,
            AttenuationFrequency::Edge,
            ShuntForm::Published,
        );
        assert_eq!(survey.open_eyes(), 0);
        let error = optima(&survey, "500 mm of 1.64 um TopMetal1 at 20 Gb/s").unwrap_err();
        assert!(error.0.contains("500 mm of 1.64 um TopMetal1"), "{error}");
        assert!(error.0.contains("closed"), "{error}");
    }

    #[test]
    fn closed_eye_counts_as_no_area() {
        // closed by its height, 2 mV against 1% of V_max = 3.3 mV, with some area left
        let base = topmetal1_link(20.0, 10.0);
        let link = Link {
            termination: 160.0,
            ..base
        };
        let eye = eye::evaluate(&link, AttenuationFrequency::Edge, ShuntForm::Published);
        assert!(eye.closed && eye.area(base.bit_time) > 0.0, "{eye:?}");

        let grid = grid(&[0.0, 0.25], &[160.0, 170.0]);
        let survey = survey(
            &grid,
            &base,
            AttenuationFrequency::Edge,
            ShuntForm::Published,
        );
        let sample = survey.samples[0];
        assert!(sample.closed);
        assert_eq!(sample.area, 0.0);
        assert_eq!(sample.area_per_current(), 0.0);
    }

    #[test]
    fn marching_squares_on_one_cell() {
        // rising in x only: the half level is a vertical line at x = 0.5
        let segments = contour_segments(&[0.0, 1.0], &[0.0, 1.0], &[0.0, 0.0, 1.0, 1.0], 0.5);
        assert_eq!(segments.len(), 1);
        let mut xs: Vec<f64> = segments[0].iter().map(|p| p.0).collect();
        xs.dedup();
        assert_eq!(xs, vec![0.5]);

        // unequal spacing: a quarter of the way along 2 in x
        let segments = contour_segments(&[0.0, 2.0], &[0.0, 1.0], &[0.0, 0.0, 1.0, 1.0], 0.25);
        assert!(segments[0].iter().all(|p| (p.0 - 0.5).abs() < 1e-15));

        // level outside the values: no line
        let values = [0.2, 0.4, 0.6, 0.8];
        assert!(contour_segments(&[0.0, 1.0], &[0.0, 1.0], &values, 0.9).is_empty());
        assert!(contour_segments(&[0.0, 1.0], &[0.0, 1.0], &values, 0.1).is_empty());
    }

    #[test]
    fn saddle_joins_the_corners_above() {
        // corners counterclockwise from (0, 0): 1, 0, 1, 0 in grid order (x outer)
        let (xs, ys) = ([0.0, 1.0], [0.0, 1.0]);
        let values = [1.0, 0.0, 0.0, 1.0];
        let segments = contour_segments(&xs, &ys, &values, 0.5);
        assert_eq!(segments.len(), 2);
        let regions = regions_above(&xs, &ys, &values, 0.5);
        assert_eq!(regions.len(), 1);
        assert_eq!(regions[0].len(), 6);

        // the two lines cut off (1, 0) and (0, 1), which are below
        let cuts_off = |corner: (f64, f64)| {
            segments.iter().any(|s| {
                s.iter()
                    .all(|p| (p.0 - corner.0).abs() + (p.1 - corner.1).abs() <= 0.5 + 1e-15)
            })
        };
        assert!(cuts_off((1.0, 0.0)) && cuts_off((0.0, 1.0)));

        // the other saddle cuts off the other pair
        let values = [0.0, 1.0, 1.0, 0.0];
        let segments = contour_segments(&xs, &ys, &values, 0.5);
        assert_eq!(segments.len(), 2);
        let cuts_off = |corner: (f64, f64)| {
            segments.iter().any(|s| {
                s.iter()
                    .all(|p| (p.0 - corner.0).abs() + (p.1 - corner.1).abs() <= 0.5 + 1e-15)
            })
        };
        assert!(cuts_off((0.0, 0.0)) && cuts_off((1.0, 1.0)));
    }

    #[test]
    fn region_above_follows_the_line() {
        let (xs, ys) = ([0.0, 1.0, 2.0], [0.0, 1.0]);
        let values = [0.0, 0.0, 1.0, 1.0, 2.0, 2.0];
        assert_eq!(regions_above(&xs, &ys, &values, 2.5).len(), 0);
        assert_eq!(regions_above(&xs, &ys, &values, -1.0).len(), 2);

        // at 1.5 only the right cell reaches, from x = 1.5
        let regions = regions_above(&xs, &ys, &values, 1.5);
        assert_eq!(regions.len(), 1);
        let least = regions[0].iter().map(|p| p.0).fold(f64::INFINITY, f64::min);
        assert!((least - 1.5).abs() < 1e-15);
    }

    fn small_design() -> (Survey, Design) {
        let grid = grid(&[0.0, 0.5, 1.0, 1.5], &[50.0, 100.0, 200.0, 400.0]);
        let base = topmetal1_link(20.0, 10.0);
        let survey = survey(
            &grid,
            &base,
            AttenuationFrequency::Edge,
            ShuntForm::Published,
        );
        let design = optima(&survey, "20 mm of 1.64 um TopMetal1 at 10 Gb/s").unwrap();
        (survey, design)
    }

    #[test]
    fn contour_map_is_written() {
        let (survey, design) = small_design();
        let path = std::env::temp_dir().join(format!("wulex_map_{}.svg", std::process::id()));
        write_contour_map(&path, &survey, &design, "Eye area of a test link").unwrap();
        let text = std::fs::read_to_string(&path).unwrap();
        std::fs::remove_file(&path).unwrap();
        assert!(text.starts_with("<svg"), "{}", &text[..80]);
        assert!(text.trim_end().ends_with("</svg>"));
        for element in ["<polygon", "<polyline", "<circle", "<rect"] {
            assert!(text.contains(element), "{element} is missing");
        }
        for label in [
            "G&apos; (S/m)",
            "R_t (ohm)",
            "eye area optimum",
            "Eye area of a test link",
        ] {
            assert!(text.contains(label), "{label} is missing");
        }
    }

    #[test]
    fn unwritable_map_path_fails() {
        let (survey, design) = small_design();
        let path = std::env::temp_dir()
            .join(format!("wulex_no_dir_{}", std::process::id()))
            .join("map.svg");
        let error = write_contour_map(&path, &survey, &design, "test").unwrap_err();
        assert!(error.0.contains("can't write the contour map"), "{error}");
        assert!(error.0.contains("map.svg"), "{error}");
    }

    #[test]
    fn map_of_a_one_value_axis_fails() {
        let grid = grid(&[1.0], &[50.0, 100.0]);
        let base = topmetal1_link(20.0, 10.0);
        let survey = survey(
            &grid,
            &base,
            AttenuationFrequency::Edge,
            ShuntForm::Published,
        );
        let design = optima(&survey, "test link").unwrap();
        let error = contour_svg(&survey, &design, "test").unwrap_err();
        assert!(error.0.contains("at least two"), "{error}");
    }

    #[test]
    fn plain_numbers() {
        assert_eq!(plain(0.1 + 0.2), "0.3");
        assert_eq!(plain(25.0), "25");
        assert_eq!(plain(1.64), "1.64");
        assert_eq!(plain(-0.0), "0");
    }
}
