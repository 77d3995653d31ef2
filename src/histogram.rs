// ---------------------------------------------------------------------------
// histogram.rs   error bins, their names and SVG bars
// ---------------------------------------------------------------------------

use anyhow::{ensure, Result};

use crate::report::three_decimals as short;

fn check_edges(edges: &[f64]) -> Result<()> {
    ensure!(!edges.is_empty(), "a histogram needs at least one bin edge");
    ensure!(
        edges.iter().all(|edge| edge.is_finite()),
        "bin edges {:?} are not all finite",
        edges
    );
    ensure!(
        edges.windows(2).all(|pair| pair[0] < pair[1]),
        "bin edges {:?} do not rise",
        edges
    );
    Ok(())
}

/// Counts of the open bin below the first edge, of each interval, and of the
/// open bin from the last edge up. A value on an edge is counted above it.
pub fn counts(errors_percent: &[f64], edges: &[f64]) -> Result<Vec<usize>> {
    check_edges(edges)?;
    ensure!(
        !errors_percent.is_empty(),
        "a histogram needs at least one error"
    );
    let mut counts = vec![0; edges.len() + 1];
    for error in errors_percent {
        ensure!(error.is_finite(), "error {} % cannot be binned", error);
        counts[edges.partition_point(|edge| edge <= error)] += 1;
    }
    Ok(counts)
}

/// Names of the bins that `counts` gives, open ends first and last.
pub fn bin_names(edges: &[f64]) -> Vec<String> {
    let mut names = vec![format!("below {}", short(edges[0]))];
    for pair in edges.windows(2) {
        names.push(format!("{} to {}", short(pair[0]), short(pair[1])));
    }
    names.push(format!("{} and above", short(edges[edges.len() - 1])));
    names
}

fn escape(text: &str) -> String {
    text.replace('&', "&amp;")
        .replace('<', "&lt;")
        .replace('>', "&gt;")
        .replace('"', "&quot;")
}

/// Standalone SVG bar histogram of signed errors in %.
pub fn histogram_svg(
    title: &str,
    errors_percent: &[f64],
    edges: &[f64],
    counted: &str,
) -> Result<String> {
    let counts = counts(errors_percent, edges)?;

    // Layout in px
    let slot = 24;
    let left = 44;
    let top = 36.0;
    let plot = 160.0;
    let bottom = top + plot;
    let right = left + slot * counts.len();
    let width = right + 16;
    let height = bottom + 44.0;
    let scale = plot / *counts.iter().max().unwrap_or(&1) as f64;

    let mut out = format!(
        "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"{width}\" height=\"{height}\" viewBox=\"0 0 {width} {height}\" font-family=\"sans-serif\">\n"
    );
    out.push_str(&format!(
        "<text x=\"{}\" y=\"20\" font-size=\"13\" text-anchor=\"middle\">{}</text>\n",
        width / 2,
        escape(title)
    ));

    // Bars
    out.push_str("<g fill=\"#5b7fa6\">\n");
    for (index, count) in counts.iter().enumerate() {
        let bar = *count as f64 * scale;
        out.push_str(&format!(
            "<rect x=\"{}\" y=\"{:.1}\" width=\"{}\" height=\"{:.1}\"/>\n",
            left + index * slot + 2,
            bottom - bar,
            slot - 4,
            bar
        ));
    }
    out.push_str("</g>\n");

    // Counts and edge labels
    out.push_str("<g font-size=\"10\" text-anchor=\"middle\">\n");
    for (index, count) in counts.iter().enumerate() {
        out.push_str(&format!(
            "<text x=\"{}\" y=\"{:.1}\">{}</text>\n",
            left + index * slot + slot / 2,
            bottom - *count as f64 * scale - 3.0,
            count
        ));
    }
    for (index, edge) in edges.iter().enumerate() {
        out.push_str(&format!(
            "<text x=\"{}\" y=\"{:.1}\" font-size=\"9\">{}</text>\n",
            left + (index + 1) * slot,
            bottom + 13.0,
            short(*edge)
        ));
    }
    out.push_str(&format!(
        "<text x=\"{}\" y=\"{:.1}\" font-size=\"11\">error (%)</text>\n",
        (left + right) / 2,
        bottom + 32.0
    ));
    out.push_str(&format!(
        "<text transform=\"translate(14 {:.1}) rotate(-90)\" font-size=\"11\">{}</text>\n",
        top + plot / 2.0,
        escape(counted)
    ));
    out.push_str("</g>\n");

    // Axes
    out.push_str(&format!(
        "<path d=\"M{left} {top:.1}V{bottom:.1}H{right}\" fill=\"none\" stroke=\"#333\"/>\n"
    ));
    out.push_str("</svg>\n");
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;

    const EDGES: [f64; 21] = [
        -5.0, -4.5, -4.0, -3.5, -3.0, -2.5, -2.0, -1.5, -1.0, -0.5, 0.0, 0.5, 1.0, 1.5, 2.0, 2.5,
        3.0, 3.5, 4.0, 4.5, 5.0,
    ];

    #[test]
    fn bins_hold_open_ends_and_edges() {
        let errors = [-7.5, -5.0, -4.9, -0.5, 0.0, 0.49, 4.99, 5.0, 12.0];
        let bins = counts(&errors, &EDGES).unwrap();
        assert_eq!(bins.len(), EDGES.len() + 1);
        assert_eq!(bins[0], 1, "open bin below -5");
        assert_eq!(bins[1], 2, "-5 on its edge and -4.9");
        assert_eq!(bins[10], 1, "-0.5 on its edge");
        assert_eq!(bins[11], 2, "0 on its edge and 0.49");
        assert_eq!(bins[20], 1, "4.99");
        assert_eq!(bins[21], 2, "5 on its edge and the open bin above");
        assert_eq!(bins.iter().sum::<usize>(), errors.len());

        assert!(counts(&[f64::NAN], &EDGES).is_err());
        assert!(counts(&[], &EDGES).is_err());
        assert!(counts(&[1.0], &[1.0, 0.0]).is_err());
    }

    #[test]
    fn histogram_is_plain_svg() {
        let drawing = histogram_svg(
            "Delay error at depth 1 & <test>",
            &[-6.0, -0.2, 0.1, 0.3, 2.2],
            &EDGES,
            "points",
        )
        .unwrap();
        assert!(drawing.starts_with("<svg"));
        assert!(drawing.ends_with("</svg>\n"));
        assert_eq!(drawing.matches("<rect").count(), EDGES.len() + 1);
        assert!(drawing.contains("&amp; &lt;test&gt;"));
        assert!(!drawing.contains("<script"));
        assert!(drawing.len() < 4096, "{} bytes", drawing.len());
        assert!(histogram_svg("nan", &[f64::NAN], &EDGES, "points").is_err());
    }

    #[test]
    fn bin_names_name_the_open_ends() {
        let names = bin_names(&[-0.5, 0.0, 0.5]);
        assert_eq!(
            names,
            ["below -0.5", "-0.5 to 0", "0 to 0.5", "0.5 and above"]
        );
    }
}
