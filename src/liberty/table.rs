// Tables of two indices and their bilinear interpolation

use crate::error::Failure;

/// Relative distance past either end of an index that still counts as on the table.
const EDGE: f64 = 1e-12;

/// A table over input_net_transition (index_1, ns) and total_output_net_capacitance
/// (index_2, pF). `values[i][j]` is the entry at index_1[i] and index_2[j].
#[derive(Debug, Clone, PartialEq)]
pub struct Table {
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    pub values: Vec<Vec<f64>>,
}

impl Table {
    /// A table whose indices and values pass `check`.
    pub fn new(
        index_1: Vec<f64>,
        index_2: Vec<f64>,
        values: Vec<Vec<f64>>,
    ) -> Result<Table, Failure> {
        let table = Table {
            index_1,
            index_2,
            values,
        };
        table.check()?;
        Ok(table)
    }

    /// Fails unless both indices pass `check_index` and values holds index_1.len() rows of
    /// index_2.len() finite entries.
    pub fn check(&self) -> Result<(), Failure> {
        check_index("index_1", &self.index_1).map_err(Failure::Input)?;
        check_index("index_2", &self.index_2).map_err(Failure::Input)?;
        if self.values.len() != self.index_1.len() {
            return Err(Failure::Input(format!(
                "table has {} rows of values for {} values of index_1",
                self.values.len(),
                self.index_1.len()
            )));
        }
        for (i, row) in self.values.iter().enumerate() {
            if row.len() != self.index_2.len() {
                return Err(Failure::Input(format!(
                    "row {i} of the table has {} values for {} values of index_2",
                    row.len(),
                    self.index_2.len()
                )));
            }
            if let Some(j) = row.iter().position(|value| !value.is_finite()) {
                return Err(Failure::Input(format!(
                    "entry ({i}, {j}) of the table is {}",
                    row[j]
                )));
            }
        }
        Ok(())
    }

    /// Bilinear interpolation at input transition `x` (ns) and load `y` (pF) between the four
    /// entries around the point. A point outside either index fails.
    pub fn bilinear(&self, x: f64, y: f64) -> Result<f64, Failure> {
        self.check()?;
        let (i, t) = locate("index_1", &self.index_1, x)?;
        let (j, u) = locate("index_2", &self.index_2, y)?;

        // Weigh the four corners
        let low = &self.values[i];
        let high = &self.values[i + 1];
        Ok((1.0 - t) * (1.0 - u) * low[j]
            + (1.0 - t) * u * low[j + 1]
            + t * (1.0 - u) * high[j]
            + t * u * high[j + 1])
    }

    /// The entry-wise larger of two tables on equal indices.
    pub fn slowest(&self, other: &Table) -> Result<Table, Failure> {
        self.combine(&[self, other], |entries| {
            entries.iter().copied().fold(f64::NEG_INFINITY, f64::max)
        })
    }

    /// The entry-wise mean of tables on equal indices.
    pub fn mean(tables: &[&Table]) -> Result<Table, Failure> {
        let first = tables
            .first()
            .ok_or_else(|| Failure::Input("no tables to take the mean of".to_string()))?;
        first.combine(tables, |entries| {
            entries.iter().sum::<f64>() / entries.len() as f64
        })
    }

    /// Applies `pick` to the entries of every table at each point, after checking every table
    /// and that its indices equal this table's.
    fn combine(&self, tables: &[&Table], pick: impl Fn(&[f64]) -> f64) -> Result<Table, Failure> {
        for table in tables {
            table.check()?;
            if table.index_1 != self.index_1 || table.index_2 != self.index_2 {
                return Err(Failure::Input(format!(
                    "tables on different indices: index_1 {:?} and {:?}, index_2 {:?} and {:?}",
                    self.index_1, table.index_1, self.index_2, table.index_2
                )));
            }
        }

        let mut values = Vec::with_capacity(self.index_1.len());
        for i in 0..self.index_1.len() {
            let row = (0..self.index_2.len())
                .map(|j| {
                    let entries: Vec<f64> = tables.iter().map(|table| table.values[i][j]).collect();
                    pick(&entries)
                })
                .collect();
            values.push(row);
        }
        Table::new(self.index_1.clone(), self.index_2.clone(), values)
    }
}

/// Fails unless an index holds two or more finite values above zero in strictly increasing order.
/// The message names the index by `name`.
pub fn check_index(name: &str, index: &[f64]) -> Result<(), String> {
    if index.len() < 2 {
        return Err(format!(
            "{name} has {} values, at least 2 are needed",
            index.len()
        ));
    }
    if let Some(value) = index
        .iter()
        .find(|value| !value.is_finite() || **value <= 0.0)
    {
        return Err(format!(
            "{name} holds {value}, every value must be finite and above zero"
        ));
    }
    if let Some(pair) = index.windows(2).find(|pair| pair[1] <= pair[0]) {
        return Err(format!(
            "{name} is not strictly increasing ({} then {})",
            pair[0], pair[1]
        ));
    }
    Ok(())
}

/// The interval of a checked index that holds `point`, and the point's share of the way across
/// it. A point on the last value lies in the last interval.
fn locate(name: &str, index: &[f64], point: f64) -> Result<(usize, f64), Failure> {
    let first = index[0];
    let last = index[index.len() - 1];
    if !point.is_finite() || point < first * (1.0 - EDGE) || point > last * (1.0 + EDGE) {
        return Err(Failure::Input(format!(
            "{point} is outside {name}, which runs from {first} to {last}"
        )));
    }

    // Clamp a point within the edge tolerance onto the table
    let point = point.clamp(first, last);
    let interval = index[1..index.len() - 1]
        .iter()
        .take_while(|value| **value <= point)
        .count();
    let low = index[interval];
    let high = index[interval + 1];
    Ok((interval, (point - low) / (high - low)))
}

#[cfg(test)]
mod tests {
    use super::*;

    const TOLERANCE: f64 = 1e-12;

    // Every cell of this table has four different corners
    fn skewed() -> Table {
        Table::new(
            vec![0.1, 0.3, 0.7],
            vec![0.01, 0.02, 0.06],
            vec![
                vec![1.0, 2.0, 5.0],
                vec![3.0, 7.0, 11.0],
                vec![4.0, 9.0, 20.0],
            ],
        )
        .unwrap()
    }

    fn close(got: f64, expected: f64) {
        assert!(
            (got - expected).abs() <= TOLERANCE * expected.abs().max(1.0),
            "got {got}, expected {expected}"
        );
    }

    #[test]
    fn bilinear_off_the_grid() {
        let table = skewed();

        // First cell, t = 0.5 and u = 0.25: 0.375*1 + 0.125*2 + 0.375*3 + 0.125*7
        println!("first cell");
        close(table.bilinear(0.2, 0.0125).unwrap(), 2.625);

        // Last interval of index_1, t = 0.25 and u = 0.5: 0.375*3 + 0.375*7 + 0.125*4 + 0.125*9
        println!("last interval of index_1");
        close(table.bilinear(0.4, 0.015).unwrap(), 5.375);

        // Last interval of index_2, t = 0.75 and u = 0.75: 0.0625*2 + 0.1875*5 + 0.1875*7 + 0.5625*11
        println!("last interval of index_2");
        close(table.bilinear(0.25, 0.05).unwrap(), 8.5625);

        // Last cell, t = 0.5 and u = 0.25: 0.375*7 + 0.125*11 + 0.375*9 + 0.125*20
        println!("last cell");
        close(table.bilinear(0.5, 0.03).unwrap(), 9.875);

        // On the last value of index_1, u = 0.5 in the last interval of index_2: 0.5*9 + 0.5*20
        println!("last value of index_1");
        close(table.bilinear(0.7, 0.04).unwrap(), 14.5);
    }

    #[test]
    fn bilinear_is_exact_at_grid_points() {
        let table = skewed();
        for (i, x) in table.index_1.iter().enumerate() {
            for (j, y) in table.index_2.iter().enumerate() {
                close(table.bilinear(*x, *y).unwrap(), table.values[i][j]);
            }
        }

        // A hair past the last value stays on the table
        close(table.bilinear(0.7 * (1.0 + 1e-13), 0.06).unwrap(), 20.0);
    }

    #[test]
    fn bilinear_outside_the_table_fails() {
        let table = skewed();
        for (x, y) in [
            (0.09, 0.02),
            (0.71, 0.02),
            (0.2, 0.009),
            (0.2, 0.061),
            (0.7 * (1.0 + 1e-9), 0.02),
            (f64::NAN, 0.02),
        ] {
            println!("point ({x}, {y})");
            assert!(table.bilinear(x, y).is_err(), "({x}, {y})");
        }
    }

    #[test]
    fn slowest_picks_the_larger_entry() {
        let low = skewed();
        let mut high = skewed();
        high.values[1][2] = 12.0;
        high.values[0][0] = 0.5;
        for slowest in [low.slowest(&high).unwrap(), high.slowest(&low).unwrap()] {
            assert_eq!(slowest.values[1][2], 12.0);
            assert_eq!(slowest.values[0][0], 1.0);
            assert_eq!(slowest.values[2][2], 20.0);
        }

        let mut moved = skewed();
        moved.index_2[2] = 0.08;
        assert!(low.slowest(&moved).is_err());
        assert!(moved.slowest(&low).is_err());
    }

    #[test]
    fn mean_of_tables() {
        let low = skewed();
        let mut high = skewed();
        high.values[2][1] = 19.0;
        let mean = Table::mean(&[&low, &high]).unwrap();
        assert_eq!(mean.values[2][1], 14.0);
        assert_eq!(mean.values[0][0], 1.0);
        assert_eq!(Table::mean(&[&low]).unwrap(), low);
        assert!(Table::mean(&[]).is_err());

        let mut moved = skewed();
        moved.index_1[0] = 0.2;
        assert!(Table::mean(&[&low, &moved]).is_err());
    }

    #[test]
    fn garbled_tables_fail() {
        let rows = || vec![vec![1.0, 2.0], vec![3.0, 4.0]];
        assert!(Table::new(vec![0.1, 0.2], vec![0.01, 0.02], rows()).is_ok());

        for (index_1, index_2) in [
            (vec![0.2, 0.1], vec![0.01, 0.02]),
            (vec![0.1, 0.1], vec![0.01, 0.02]),
            (vec![0.1, 0.2], vec![0.0, 0.02]),
            (vec![0.1, 0.2], vec![-0.01, 0.02]),
            (vec![0.1, f64::NAN], vec![0.01, 0.02]),
            (vec![0.1, 0.2], vec![0.01, f64::INFINITY]),
        ] {
            println!("indices {index_1:?} by {index_2:?}");
            assert!(Table::new(index_1, index_2, rows()).is_err());
        }
        assert!(Table::new(vec![0.1], vec![0.01, 0.02], vec![vec![1.0, 2.0]]).is_err());

        println!("wrong row length, wrong row count, NaN entry");
        assert!(Table::new(
            vec![0.1, 0.2],
            vec![0.01, 0.02],
            vec![vec![1.0, 2.0], vec![3.0]]
        )
        .is_err());
        assert!(Table::new(vec![0.1, 0.2], vec![0.01, 0.02], vec![vec![1.0, 2.0]]).is_err());
        assert!(Table::new(
            vec![0.1, 0.2],
            vec![0.01, 0.02],
            vec![vec![1.0, f64::NAN], vec![3.0, 4.0]]
        )
        .is_err());

        // A table built in place is checked where it is used
        let mut ragged = skewed();
        ragged.values[2].pop();
        assert!(ragged.bilinear(0.2, 0.02).is_err());
        assert!(ragged.slowest(&skewed()).is_err());
        assert!(Table::mean(&[&skewed(), &ragged]).is_err());
    }
}
