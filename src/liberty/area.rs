// ---------------------------------------------------------------------------
// area.rs   cell area from a Magic layout outline
// ---------------------------------------------------------------------------

use std::path::Path;

use anyhow::{anyhow, bail, Context, Result};

/// Microns in one lambda of each Magic technology that a layout may name.
/// sky130A's CIF output runs at `scalefactor 10 nanometers`.
const LAMBDA_UM: &[(&str, f64)] = &[("sky130A", 0.01)];

/// Area in square microns of the `FIXED_BBOX` outline of a Magic `.mag`
/// file, whose coordinates are in lambda scaled by the file's `magscale`.
pub fn cell_area(mag: &Path) -> Result<f64> {
    let text = std::fs::read_to_string(mag)
        .with_context(|| format!("cannot read Magic layout {}", mag.display()))?;
    outline_area(&text).map_err(|error| anyhow!("Magic layout {}: {error}", mag.display()))
}

fn outline_area(text: &str) -> Result<f64> {
    let mut lines = text
        .lines()
        .enumerate()
        .map(|(index, line)| (index + 1, line.trim()));

    match lines.next() {
        Some((_, "magic")) => {}
        _ => bail!("line 1 is not `magic`"),
    }

    let mut tech = None;
    let mut scale = None;
    let mut bbox = None;

    for (number, line) in lines {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.as_slice() {
            ["tech", _] if tech.is_some() => bail!("line {number}: a second `tech` line"),
            ["tech", name] => tech = Some(*name),
            ["tech", ..] => bail!("line {number}: cannot read `{line}`"),
            ["magscale", ..] => {
                let [_, numerator, denominator] = words.as_slice() else {
                    bail!("line {number}: cannot read `{line}`");
                };
                let numerator = integer(numerator, number)?;
                let denominator = integer(denominator, number)?;
                if numerator <= 0 || denominator <= 0 {
                    bail!("line {number}: magscale must be positive, found `{line}`");
                }
                if scale
                    .replace(numerator as f64 / denominator as f64)
                    .is_some()
                {
                    bail!("line {number}: a second `magscale` line");
                }
            }
            ["string", "FIXED_BBOX", ..] => {
                let [_, _, x0, y0, x1, y1] = words.as_slice() else {
                    bail!("line {number}: FIXED_BBOX needs four coordinates, found `{line}`");
                };
                let (x0, y0) = (integer(x0, number)?, integer(y0, number)?);
                let (x1, y1) = (integer(x1, number)?, integer(y1, number)?);
                if x1 <= x0 || y1 <= y0 {
                    bail!("line {number}: FIXED_BBOX `{line}` has no area");
                }
                if bbox.replace((x1 - x0, y1 - y0)).is_some() {
                    bail!("line {number}: a second FIXED_BBOX");
                }
            }
            _ => {}
        }
    }

    let tech = tech.ok_or_else(|| anyhow!("no `tech` line"))?;
    let lambda = LAMBDA_UM
        .iter()
        .find(|(name, _)| *name == tech)
        .map(|(_, lambda)| *lambda)
        .ok_or_else(|| anyhow!("technology `{tech}` has no known lambda"))?;
    // Magic reads a file without a magscale line at 1:1.
    let unit = lambda * scale.unwrap_or(1.0);
    let (width, height) = bbox.ok_or_else(|| anyhow!("no `string FIXED_BBOX` line"))?;

    Ok(width as f64 * unit * (height as f64 * unit))
}

fn integer(word: &str, line: usize) -> Result<i64> {
    word.parse()
        .map_err(|_| anyhow!("line {line}: `{word}` is not an integer"))
}

#[cfg(test)]
mod tests {
    use std::path::PathBuf;

    use super::*;

    fn case(name: &str) -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR"))
            .join("tests/cases/liberty")
            .join(name)
    }

    fn hd(folder: &str) -> PathBuf {
        let root = std::env::var("PDK_ROOT").expect("PDK_ROOT must point at the kit");
        PathBuf::from(root)
            .join("sky130A/libs.ref/sky130_fd_sc_hd")
            .join(folder)
    }

    /// `SIZE w BY h` of one macro of a LEF file.
    fn lef_size(lef: &Path, cell: &str) -> (f64, f64) {
        let text = std::fs::read_to_string(lef).unwrap();
        let start = format!("MACRO {cell}");
        let mut inside = false;
        for line in text.lines() {
            let words: Vec<&str> = line.split_whitespace().collect();
            if line.trim() == start {
                inside = true;
            } else if inside && words.first() == Some(&"END") && words.get(1) == Some(&cell) {
                break;
            } else if inside && words.first() == Some(&"SIZE") {
                assert_eq!(words.get(2), Some(&"BY"), "{line}");
                return (words[1].parse().unwrap(), words[3].parse().unwrap());
            }
        }
        panic!("no SIZE for {cell} in {}", lef.display());
    }

    #[test]
    fn dfrtp_4_matches_the_kit_lef() {
        let cell = "sky130_fd_sc_hd__dfrtp_4";
        let area = cell_area(&hd("mag").join(format!("{cell}.mag"))).unwrap();
        let (width, height) = lef_size(&hd("lef").join("sky130_fd_sc_hd.lef"), cell);
        assert!(
            (area - width * height).abs() < 1e-9,
            "{area} against {width} x {height}"
        );
        // 2116 x 544 half-lambda units of 0.005 um
        assert!((area - 28.7776).abs() < 1e-9, "{area}");
    }

    #[test]
    fn own_outline_with_offset_origin() {
        // 200 x 400 units of 0.005 um
        let area = cell_area(&case("bbox_good.mag")).unwrap();
        assert!((area - 1.0 * 2.0).abs() < 1e-12, "{area}");
    }

    #[test]
    fn garbled_or_missing_outline_fails() {
        let error = cell_area(&case("bbox_garbled.mag"))
            .unwrap_err()
            .to_string();
        assert!(
            error.contains("line 6") && error.contains("21l6"),
            "{error}"
        );
        let error = cell_area(&case("bbox_missing.mag"))
            .unwrap_err()
            .to_string();
        assert!(error.contains("FIXED_BBOX"), "{error}");
        assert!(cell_area(&case("no_such_cell.mag")).is_err());
    }

    #[test]
    fn bad_header_lines_fail() {
        let good = "magic\ntech sky130A\nmagscale 1 2\nstring FIXED_BBOX 0 0 10 10\n";
        assert!(outline_area(good).is_ok());
        assert!(outline_area(&good.replace("tech sky130A", "tech nokit")).is_err());
        assert!(outline_area(&good.replace("magscale 1 2", "magscale 1 0")).is_err());
        assert!(outline_area(&good.replace("magscale 1 2", "magscale 1")).is_err());
        assert!(outline_area(&good.replace("0 0 10 10", "10 0 10 10")).is_err());
        assert!(outline_area(&good.replace("0 0 10 10", "0 0 10")).is_err());
        assert!(outline_area(&good.replace("magic\n", "")).is_err());
        let unscaled = outline_area(&good.replace("magscale 1 2\n", "")).unwrap();
        assert!((unscaled - 0.01).abs() < 1e-15, "{unscaled}");
    }
}
