// ---------------------------------------------------------------------------
// table.rs   NLDM lookup table and interpolation
// ---------------------------------------------------------------------------

use anyhow::{bail, Result};

/// One NLDM table. `values[i][j]` belongs to `index_1[i]` and `index_2[j]`.
/// A one-dimensional table has an empty `index_2` and one value a row.
#[derive(Clone, Debug, PartialEq)]
pub struct Table {
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    pub values: Vec<Vec<f64>>,
}

impl Table {
    pub fn new(index_1: Vec<f64>, index_2: Vec<f64>, values: Vec<Vec<f64>>) -> Result<Table> {
        check_index("index_1", &index_1)?;
        if !index_2.is_empty() {
            check_index("index_2", &index_2)?;
        }

        let columns = index_2.len().max(1);
        if values.len() != index_1.len() {
            bail!(
                "table has {} rows of values for {} points of index_1",
                values.len(),
                index_1.len()
            );
        }
        for (row, line) in values.iter().enumerate() {
            if line.len() != columns {
                bail!(
                    "table row {} has {} values where {} are expected",
                    row + 1,
                    line.len(),
                    columns
                );
            }
            if let Some(bad) = line.iter().find(|value| !value.is_finite()) {
                bail!("table row {} holds the value {}", row + 1, bad);
            }
        }

        Ok(Table {
            index_1,
            index_2,
            values,
        })
    }

    /// One-dimensional table over `index_1`.
    pub fn new_1d(index_1: Vec<f64>, values: Vec<f64>) -> Result<Table> {
        let rows = values.into_iter().map(|value| vec![value]).collect();
        Table::new(index_1, Vec::new(), rows)
    }

    pub fn is_1d(&self) -> bool {
        self.index_2.is_empty()
    }

    /// Value at `x` on index_1 and `y` on index_2 (`y` is ignored by a 1-D
    /// table). This follows OpenSTA's Table1 and Table2 findValue: bilinear
    /// inside the grid and, outside it, the same formula on the end interval,
    /// so the table is extrapolated linearly and never clipped. A one-point
    /// axis contributes its single value.
    pub fn lookup(&self, x: f64, y: f64) -> f64 {
        let (row, dx) = position(&self.index_1, x);

        if self.is_1d() || self.index_2.len() == 1 {
            let low = self.values[row][0];
            if self.index_1.len() == 1 {
                return low;
            }
            let high = self.values[row + 1][0];
            return (1.0 - dx) * low + dx * high;
        }

        let (column, dy) = position(&self.index_2, y);
        if self.index_1.len() == 1 {
            let line = &self.values[0];
            return (1.0 - dy) * line[column] + dy * line[column + 1];
        }

        let y00 = self.values[row][column];
        let y01 = self.values[row][column + 1];
        let y10 = self.values[row + 1][column];
        let y11 = self.values[row + 1][column + 1];
        (1.0 - dx) * (1.0 - dy) * y00
            + dx * (1.0 - dy) * y10
            + dx * dy * y11
            + (1.0 - dx) * dy * y01
    }
}

// ---------------------------------------------------------------------------
// Axis search
// ---------------------------------------------------------------------------

fn check_index(name: &str, index: &[f64]) -> Result<()> {
    if index.is_empty() {
        bail!("table {name} is empty");
    }
    if let Some(bad) = index.iter().find(|value| !value.is_finite()) {
        bail!("table {name} holds the value {bad}");
    }
    for pair in index.windows(2) {
        if pair[1] <= pair[0] {
            bail!(
                "table {name} does not rise: {} is followed by {}",
                pair[0],
                pair[1]
            );
        }
    }
    Ok(())
}

/// Lower point of the interval used for `value` and the fraction along it.
/// Below the first point the first interval is used and above the last point
/// the last one, as OpenSTA's TableAxis::findAxisIndex does.
fn position(index: &[f64], value: f64) -> (usize, f64) {
    let size = index.len();
    if size == 1 {
        return (0, 0.0);
    }

    let lower = if value <= index[0] {
        0
    } else if value >= index[size - 1] {
        size - 2
    } else {
        index.partition_point(|point| *point <= value) - 1
    };

    let low = index[lower];
    let high = index[lower + 1];
    (lower, (value - low) / (high - low))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn rejects_falling_and_repeated_index() {
        assert!(Table::new_1d(vec![0.1, 0.05], vec![1.0, 2.0]).is_err());
        assert!(Table::new_1d(vec![0.1, 0.1], vec![1.0, 2.0]).is_err());
        assert!(Table::new(
            vec![0.1, 0.2],
            vec![0.3, 0.2],
            vec![vec![1.0, 2.0], vec![3.0, 4.0]]
        )
        .is_err());
    }

    #[test]
    fn rejects_mismatched_shapes() {
        assert!(Table::new(vec![0.1, 0.2], vec![0.1, 0.2], vec![vec![1.0, 2.0]]).is_err());
        assert!(Table::new(
            vec![0.1, 0.2],
            vec![0.1, 0.2],
            vec![vec![1.0, 2.0], vec![3.0]]
        )
        .is_err());
        assert!(Table::new(vec![0.1, 0.2], vec![], vec![vec![1.0, 2.0], vec![3.0, 4.0]]).is_err());
        assert!(Table::new(vec![], vec![], vec![]).is_err());
    }

    #[test]
    fn rejects_values_that_are_not_numbers() {
        assert!(Table::new_1d(vec![0.1, 0.2], vec![1.0, f64::NAN]).is_err());
        assert!(Table::new_1d(vec![0.1, f64::INFINITY], vec![1.0, 2.0]).is_err());
    }

    #[test]
    fn grid_points_are_returned_as_stored() {
        let table = Table::new(
            vec![0.1, 0.2, 0.4],
            vec![0.01, 0.02],
            vec![vec![1.0, 2.0], vec![3.0, 5.0], vec![7.0, 11.0]],
        )
        .unwrap();
        for (i, x) in table.index_1.iter().enumerate() {
            for (j, y) in table.index_2.iter().enumerate() {
                assert!((table.lookup(*x, *y) - table.values[i][j]).abs() < 1e-12);
            }
        }
    }

    #[test]
    fn single_point_axes() {
        let row = Table::new(vec![0.5], vec![1.0, 3.0], vec![vec![10.0, 30.0]]).unwrap();
        assert!((row.lookup(9.0, 2.0) - 20.0).abs() < 1e-12);

        let column = Table::new(vec![1.0, 3.0], vec![0.5], vec![vec![10.0], vec![30.0]]).unwrap();
        assert!((column.lookup(4.0, 9.0) - 40.0).abs() < 1e-12);

        let point = Table::new_1d(vec![0.5], vec![7.0]).unwrap();
        assert_eq!(point.lookup(3.0, 0.0), 7.0);
    }

    // Slew 0.1, 0.3, 0.7 ns by load 0.01, 0.05, 0.15 pF, every value
    // different, so a swapped axis or corner shows.
    fn grid() -> Table {
        Table::new(
            vec![0.1, 0.3, 0.7],
            vec![0.01, 0.05, 0.15],
            vec![
                vec![1.0, 2.0, 4.0],
                vec![3.0, 5.0, 8.0],
                vec![6.0, 9.0, 15.0],
            ],
        )
        .unwrap()
    }

    fn assert_near(found: f64, expected: f64) {
        assert!(
            (found - expected).abs() < 1e-12,
            "found {found}, expected {expected}"
        );
    }

    #[test]
    fn inside_first_intervals() {
        // dx = (0.2 - 0.1) / 0.2 = 0.5, dy = (0.02 - 0.01) / 0.04 = 0.25
        // 0.5*0.75*1 + 0.5*0.75*3 + 0.5*0.25*2 + 0.5*0.25*5 = 2.375
        assert_near(grid().lookup(0.2, 0.02), 2.375);
    }

    #[test]
    fn inside_last_intervals_of_both_axes() {
        // dx = (0.6 - 0.3) / 0.4 = 0.75, dy = (0.125 - 0.05) / 0.1 = 0.75
        // corners 5 (0.3, 0.05), 9 (0.7, 0.05), 8 (0.3, 0.15), 15 (0.7, 0.15)
        // 0.25*0.25*5 + 0.75*0.25*9 + 0.25*0.75*8 + 0.75*0.75*15 = 11.9375
        assert_near(grid().lookup(0.6, 0.125), 11.9375);

        // Equal fractions weigh 8 and 9 alike, so a mixed-up pair of corners
        // is caught only with dx and dy apart. dx = 0.25, dy = 0.75:
        // 0.75*0.25*5 + 0.25*0.25*9 + 0.75*0.75*8 + 0.25*0.75*15 = 8.8125
        assert_near(grid().lookup(0.4, 0.125), 8.8125);
    }

    #[test]
    fn last_interval_of_one_axis_first_of_the_other() {
        // dx = 0.5 on 0.3..0.7, dy = 0.5 on 0.01..0.05, corners 3, 6, 5, 9
        assert_near(grid().lookup(0.5, 0.03), 0.25 * (3.0 + 6.0 + 5.0 + 9.0));
        // dx = 0.5 on 0.1..0.3, dy = 0.5 on 0.05..0.15, corners 2, 5, 4, 8
        assert_near(grid().lookup(0.2, 0.1), 0.25 * (2.0 + 5.0 + 4.0 + 8.0));
    }

    #[test]
    fn outside_each_axis_end() {
        let table = grid();

        // Below index_1: dx = (0.0 - 0.1) / 0.2 = -0.5, dy = 0.5
        // 1.5*0.5*1 - 0.5*0.5*3 - 0.5*0.5*5 + 1.5*0.5*2 = 0.25
        assert_near(table.lookup(0.0, 0.03), 0.25);

        // Above index_1: dx = (0.9 - 0.3) / 0.4 = 1.5, dy = 0.5
        // -0.5*0.5*3 + 1.5*0.5*6 + 1.5*0.5*9 - 0.5*0.5*5 = 9.25
        assert_near(table.lookup(0.9, 0.03), 9.25);

        // Below index_2: dx = 0.5, dy = (0.0 - 0.01) / 0.04 = -0.25
        // 0.5*1.25*1 + 0.5*1.25*3 - 0.5*0.25*5 - 0.5*0.25*2 = 1.625
        assert_near(table.lookup(0.2, 0.0), 1.625);

        // Above index_2: dx = 0.5, dy = (0.2 - 0.05) / 0.1 = 1.5
        // -0.5*0.5*2 - 0.5*0.5*5 + 0.5*1.5*8 + 0.5*1.5*4 = 7.25
        assert_near(table.lookup(0.2, 0.2), 7.25);
    }

    #[test]
    fn one_dimensional() {
        let table = Table::new_1d(vec![0.1, 0.2, 0.5], vec![0.30, 0.25, 0.40]).unwrap();
        // dx = (0.35 - 0.2) / 0.3 = 0.5
        assert_near(table.lookup(0.35, 99.0), 0.325);
        // dx = (0.0 - 0.1) / 0.1 = -1, so 2*0.30 - 0.25
        assert_near(table.lookup(0.0, 0.0), 0.35);
        // dx = (0.8 - 0.2) / 0.3 = 2, so -0.25 + 2*0.40
        assert_near(table.lookup(0.8, 0.0), 0.55);
    }
}
