//! Harmonic content of the collector current of the tripler core, modelled as a train of cosine
//! pulses of height Imax and width t0 in a period T (Appendix B of the E-band SiGe tripler
//! supplement, equations 1 and 2). Each coefficient is a Fourier coefficient of that train over
//! Imax, as a function of the duty t0/T. The optimum conduction angle for the third harmonic comes
//! from a golden-section search over the first lobe, and the 80 % window from bisection on either
//! side of the optimum.

use std::f64::consts::PI;
use std::io::Write;
use std::path::Path;

use anyhow::{anyhow, ensure, Context, Result};

use crate::solve;
use plotters::prelude::*;

/// Optimum conduction angle that the paper reads off its figure, printed for comparison only
pub const PAPER_OPTIMUM_ANGLE_DEG: f64 = 80.0;

/// Fraction of the optimum I3/Imax that bounds the conduction-angle window
pub const WINDOW_FRACTION: f64 = 0.8;

/// Default path of the I3/Imax plot
pub const DEFAULT_PLOT_PATH: &str = "build/angle/i3_vs_angle.svg";

// first lobe of I3, zero at both ends
const LOBE_START_DUTY: f64 = 0.0;
const LOBE_END_DUTY: f64 = 0.5;

const SEARCH_TOLERANCE: f64 = 1e-12;

// angle table
const TABLE_FIRST_DEG: f64 = 10.0;
const TABLE_LAST_DEG: f64 = 180.0;
const TABLE_STEP_DEG: f64 = 5.0;

/// Conduction angle in degrees for a duty t0/T
pub fn conduction_angle_deg(duty: f64) -> f64 {
    360.0 * duty
}

/// Duty t0/T for a conduction angle in degrees
pub fn duty_from_angle(angle_deg: f64) -> f64 {
    angle_deg / 360.0
}

/// I0/Imax, the mean of the pulse train
pub fn dc_ratio(duty: f64) -> f64 {
    2.0 * duty / PI
}

/// I1/Imax, the fundamental
pub fn fundamental_ratio(duty: f64) -> f64 {
    harmonic_ratio(1, duty)
}

/// I3/Imax of equation 2
pub fn third_ratio(duty: f64) -> f64 {
    harmonic_ratio(3, duty)
}

/// In/Imax, the peak amplitude of harmonic n >= 1 over the pulse height, for 0 <= duty <= 1
pub fn harmonic_ratio(order: u32, duty: f64) -> f64 {
    // Equation 2 for harmonic n is (4/pi) d |cos(n pi d) / (1 - (2 n d)^2)| with d = t0/T. We
    // evaluate the equal form 2 d |sinc(pi (1 - 2 n d) / 2)| / (1 + 2 n d), which has no 0/0 at
    // d = 1/(2n) and gives the limit d there, 1/6 for the third harmonic at 60 degrees.
    let scaled = 2.0 * f64::from(order) * duty;
    (2.0 * duty * sinc(PI * (1.0 - scaled) / 2.0) / (1.0 + scaled)).abs()
}

fn sinc(x: f64) -> f64 {
    // series below 1e-4, where sin(x)/x would lose digits
    if x.abs() < 1e-4 {
        1.0 - x * x / 6.0
    } else {
        x.sin() / x
    }
}

/// Third-harmonic optimum of the pulse train
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Optimum {
    pub duty: f64,
    pub angle_deg: f64,
    pub ratio: f64,
}

/// Optimum duty by golden-section search over the first lobe, 0 to 180 degrees
pub fn optimum() -> Optimum {
    let duty = solve::golden_section_maximum(third_ratio, LOBE_START_DUTY, LOBE_END_DUTY, SEARCH_TOLERANCE);
    Optimum {
        duty,
        angle_deg: conduction_angle_deg(duty),
        ratio: third_ratio(duty),
    }
}

/// Conduction angles where I3/Imax falls to a fraction of the optimum
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Window {
    pub fraction: f64,
    pub low_deg: f64,
    pub high_deg: f64,
}

/// Window around the optimum by bisection on each side of it
pub fn window(optimum: &Optimum, fraction: f64) -> Result<Window> {
    ensure!(
        fraction > 0.0 && fraction < 1.0,
        "window fraction {fraction} is not between 0 and 1"
    );
    let level = fraction * optimum.ratio;
    let excess = |duty: f64| Ok(third_ratio(duty) - level);
    let low = solve::bisect(excess, LOBE_START_DUTY, optimum.duty, SEARCH_TOLERANCE).context("rising side of the window")?;
    let high = solve::bisect(excess, optimum.duty, LOBE_END_DUTY, SEARCH_TOLERANCE).context("falling side of the window")?;
    Ok(Window {
        fraction,
        low_deg: conduction_angle_deg(low),
        high_deg: conduction_angle_deg(high),
    })
}

/// One row of the angle table
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct TableRow {
    pub angle_deg: f64,
    pub dc: f64,
    pub fundamental: f64,
    pub third: f64,
}

/// Coefficients at evenly spaced conduction angles, both ends included
pub fn table(first_deg: f64, last_deg: f64, step_deg: f64) -> Vec<TableRow> {
    let count = ((last_deg - first_deg) / step_deg).round() as usize + 1;
    (0..count)
        .map(|index| {
            let angle_deg = first_deg + index as f64 * step_deg;
            let duty = duty_from_angle(angle_deg);
            TableRow {
                angle_deg,
                dc: dc_ratio(duty),
                fundamental: fundamental_ratio(duty),
                third: third_ratio(duty),
            }
        })
        .collect()
}

/// Angle table and summary as printed by `hone-harmonic angle`
pub fn write_angle_report(out: &mut impl Write, optimum: &Optimum, window: &Window) -> Result<()> {
    writeln!(out, "Cosine-pulse train against conduction angle 360 t0/T")?;
    writeln!(
        out,
        "{:>10} {:>9} {:>9} {:>9}",
        "angle_deg", "I0/Imax", "I1/Imax", "I3/Imax"
    )?;
    for row in table(TABLE_FIRST_DEG, TABLE_LAST_DEG, TABLE_STEP_DEG) {
        writeln!(
            out,
            "{:>10.1} {:>9.5} {:>9.5} {:>9.5}",
            row.angle_deg, row.dc, row.fundamental, row.third
        )?;
    }
    writeln!(out)?;
    writeln!(
        out,
        "optimum: {} (t0/T = {:.5}), I3/Imax = {}, by golden-section search from 0 to 180 deg",
        angle_text(optimum.angle_deg),
        optimum.duty,
        ratio_text(optimum.ratio)
    )?;
    writeln!(
        out,
        "{} window: {}, by bisection",
        window_percent_text(window),
        window_edges_text(window)
    )?;
    writeln!(
        out,
        "paper: {} from its figure, {} from the computed optimum (comparison only)",
        paper_angle_text(),
        paper_difference_text(optimum)
    )?;
    Ok(())
}

// figures shared by the report and the legend
fn angle_text(angle_deg: f64) -> String {
    format!("{angle_deg:.2} deg")
}

fn ratio_text(ratio: f64) -> String {
    format!("{ratio:.5}")
}

fn window_percent_text(window: &Window) -> String {
    format!("{:.0} %", 100.0 * window.fraction)
}

fn window_edges_text(window: &Window) -> String {
    format!("{:.2} to {:.2} deg", window.low_deg, window.high_deg)
}

fn paper_angle_text() -> String {
    format!("about {PAPER_OPTIMUM_ANGLE_DEG:.0} deg")
}

fn paper_difference_text(optimum: &Optimum) -> String {
    format!("{:+.2} deg", PAPER_OPTIMUM_ANGLE_DEG - optimum.angle_deg)
}

/// Legend entries of the plot, one for each drawn series
#[derive(Debug, Clone, PartialEq)]
pub struct PlotLegend {
    pub curve: String,
    pub optimum: String,
    pub window: String,
    pub paper: String,
}

/// Legend of the plot, with the figures as the report prints them
pub fn plot_legend(optimum: &Optimum, window: &Window) -> PlotLegend {
    PlotLegend {
        curve: "I3 / Imax".to_string(),
        optimum: format!(
            "optimum {}, {}",
            angle_text(optimum.angle_deg),
            ratio_text(optimum.ratio)
        ),
        window: format!(
            "{} window {}",
            window_percent_text(window),
            window_edges_text(window)
        ),
        paper: format!("paper, {}", paper_angle_text()),
    }
}

/// SVG of I3/Imax against the conduction angle, with the optimum and the window marked
pub fn write_plot(path: &Path, optimum: &Optimum, window: &Window) -> Result<()> {
    crate::output::write_with(path, |temporary| {
        draw_plot(temporary, optimum, window).map_err(plot_error)?;
        // The SVG backend drops its buffered file without flushing it, so a failure in the
        // last bytes shows only as a file that stops short of its closing tag.
        let bytes = std::fs::read(temporary)?;
        ensure!(
            bytes.ends_with(SVG_END),
            "the SVG stops short of its closing tag"
        );
        Ok(())
    })
}

// closing tag of the root element, as the SVG backend writes it
const SVG_END: &[u8] = b"</svg>\n";

/// plotters shows its backend errors behind two prefixes; we keep the message underneath
fn plot_error(error: Box<dyn std::error::Error>) -> anyhow::Error {
    use plotters_backend::DrawingErrorKind::DrawingError;
    use DrawingAreaErrorKind::BackendError;
    match error.downcast_ref::<DrawingAreaErrorKind<std::io::Error>>() {
        Some(BackendError(DrawingError(inner))) => anyhow!("{inner}"),
        _ => anyhow!("{error}"),
    }
}

fn draw_plot(
    path: &Path,
    optimum: &Optimum,
    window: &Window,
) -> std::result::Result<(), Box<dyn std::error::Error>> {
    let root = SVGBackend::new(path, (900, 600)).into_drawing_area();
    draw_chart(&root, optimum, window)
}

// Generic over the backend so that a unit test can record the drawn text.
fn draw_chart<Backend: DrawingBackend>(
    root: &DrawingArea<Backend, plotters::coord::Shift>,
    optimum: &Optimum,
    window: &Window,
) -> std::result::Result<(), Box<dyn std::error::Error>>
where
    Backend::ErrorType: 'static,
{
    let legend = plot_legend(optimum, window);
    root.fill(&WHITE)?;
    let mut chart = ChartBuilder::on(root)
        .caption("Third harmonic of a cosine-pulse train", ("sans-serif", 26))
        .margin(20)
        .x_label_area_size(55)
        .y_label_area_size(75)
        .build_cartesian_2d(0f64..180f64, 0f64..0.2f64)?;
    chart
        .configure_mesh()
        .x_desc("conduction angle 360 t0/T (degrees)")
        .y_desc("I3 / Imax")
        .label_style(("sans-serif", 16))
        .axis_desc_style(("sans-serif", 20))
        .draw()?;

    // curve
    let curve = (0..=1800).map(|step| {
        let angle_deg = f64::from(step) / 10.0;
        (angle_deg, third_ratio(duty_from_angle(angle_deg)))
    });
    chart
        .draw_series(LineSeries::new(curve, BLUE.stroke_width(2)))?
        .label(legend.curve)
        .legend(|(x, y)| PathElement::new(vec![(x, y), (x + 20, y)], BLUE.stroke_width(2)));

    // optimum
    chart
        .draw_series(LineSeries::new(
            vec![(optimum.angle_deg, 0.0), (optimum.angle_deg, optimum.ratio)],
            RED.stroke_width(2),
        ))?
        .label(legend.optimum)
        .legend(|(x, y)| PathElement::new(vec![(x, y), (x + 20, y)], RED.stroke_width(2)));

    // window
    let level = window.fraction * optimum.ratio;
    chart
        .draw_series(LineSeries::new(
            vec![(window.low_deg, level), (window.high_deg, level)],
            GREEN.stroke_width(2),
        ))?
        .label(legend.window)
        .legend(|(x, y)| PathElement::new(vec![(x, y), (x + 20, y)], GREEN.stroke_width(2)));

    // paper's figure
    let paper_style = BLACK.mix(0.6).stroke_width(2);
    chart
        .draw_series(DashedLineSeries::new(
            vec![
                (PAPER_OPTIMUM_ANGLE_DEG, 0.0),
                (PAPER_OPTIMUM_ANGLE_DEG, 0.2),
            ],
            6,
            6,
            paper_style,
        ))?
        .label(legend.paper)
        .legend(move |(x, y)| PathElement::new(vec![(x, y), (x + 20, y)], paper_style));

    chart
        .configure_series_labels()
        .position(SeriesLabelPosition::UpperRight)
        .label_font(("sans-serif", 16))
        .background_style(WHITE.mix(0.9))
        .border_style(BLACK)
        .draw()?;
    root.present()?;
    Ok(())
}

#[cfg(test)]
mod tests {
    use std::cell::RefCell;
    use std::convert::Infallible;
    use std::rc::Rc;

    use plotters_backend::{BackendColor, BackendCoord, BackendTextStyle, DrawingErrorKind};

    use super::*;

    /// Backend of the plot's size that keeps each drawn text, in drawing order
    struct TextRecorder {
        texts: Rc<RefCell<Vec<String>>>,
    }

    impl DrawingBackend for TextRecorder {
        type ErrorType = Infallible;

        fn get_size(&self) -> (u32, u32) {
            (900, 600)
        }

        fn ensure_prepared(&mut self) -> Result<(), DrawingErrorKind<Infallible>> {
            Ok(())
        }

        fn present(&mut self) -> Result<(), DrawingErrorKind<Infallible>> {
            Ok(())
        }

        fn draw_pixel(
            &mut self,
            _point: BackendCoord,
            _color: BackendColor,
        ) -> Result<(), DrawingErrorKind<Infallible>> {
            Ok(())
        }

        fn draw_text<Style: BackendTextStyle>(
            &mut self,
            text: &str,
            _style: &Style,
            _position: BackendCoord,
        ) -> Result<(), DrawingErrorKind<Infallible>> {
            self.texts.borrow_mut().push(text.to_string());
            Ok(())
        }
    }

    #[test]
    fn plot_draws_its_legend_from_plot_legend() {
        let computed = optimum();
        let edges = window(&computed, WINDOW_FRACTION).unwrap();
        let texts = Rc::new(RefCell::new(Vec::new()));
        let root = TextRecorder {
            texts: Rc::clone(&texts),
        }
        .into_drawing_area();
        draw_chart(&root, &computed, &edges).unwrap();

        let legend = plot_legend(&computed, &edges);
        let expected = [legend.curve, legend.optimum, legend.window, legend.paper];
        let drawn = texts.borrow();
        // the legend box is drawn last
        assert!(drawn.len() > expected.len(), "{drawn:?}");
        assert_eq!(drawn[drawn.len() - expected.len()..], expected, "{drawn:?}");
    }
}
