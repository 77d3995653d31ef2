// ---------------------------------------------------------------------------
// boolean.rs   truth tables and sum-of-products expressions
// ---------------------------------------------------------------------------

/// A function of up to eight variables; variable i is bit i of the row.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct TruthTable {
    pub vars: Vec<String>,
    pub rows: Vec<bool>,
}

impl TruthTable {
    pub fn from_fn(vars: Vec<String>, f: impl Fn(&[bool]) -> bool) -> TruthTable {
        let rows = (0..1usize << vars.len())
            .map(|row| {
                let bits: Vec<bool> = (0..vars.len()).map(|bit| row >> bit & 1 == 1).collect();
                f(&bits)
            })
            .collect();
        TruthTable { vars, rows }
    }

    pub fn is_const(&self) -> Option<bool> {
        let first = *self.rows.first()?;
        self.rows.iter().all(|&row| row == first).then_some(first)
    }

    pub fn depends_on(&self, var: usize) -> bool {
        (0..self.rows.len()).any(|row| self.rows[row] != self.rows[row ^ (1 << var)])
    }

    /// f(x=0) xor f(x=1), as a function of the other variables.
    pub fn difference(&self, var: usize) -> TruthTable {
        let vars: Vec<String> = self
            .vars
            .iter()
            .enumerate()
            .filter(|&(index, _)| index != var)
            .map(|(_, name)| name.clone())
            .collect();
        TruthTable::from_fn(vars, |bits| {
            let mut row = 0usize;
            let mut slot = 0;
            for index in 0..self.vars.len() {
                if index == var {
                    continue;
                }
                if bits[slot] {
                    row |= 1 << index;
                }
                slot += 1;
            }
            self.rows[row] != self.rows[row | 1 << var]
        })
    }

    pub fn eval(&self, bits: &[bool]) -> bool {
        let row = bits
            .iter()
            .enumerate()
            .fold(0usize, |row, (index, &bit)| row | (bit as usize) << index);
        self.rows[row]
    }

    /// A minimal sum of products in Liberty syntax, such as `(D&!SCE) | (SCD&SCE)`.
    pub fn expression(&self) -> String {
        match self.is_const() {
            Some(true) => return "1".into(),
            Some(false) => return "0".into(),
            None => {}
        }
        let cover = minimal_cover(self);
        let terms: Vec<String> = cover
            .iter()
            .map(|cube| {
                let literals: Vec<String> = (0..self.vars.len())
                    .filter(|&bit| cube.mask >> bit & 1 == 0)
                    .map(|bit| {
                        if cube.value >> bit & 1 == 1 {
                            self.vars[bit].clone()
                        } else {
                            format!("!{}", self.vars[bit])
                        }
                    })
                    .collect();
                literals.join("&")
            })
            .collect();
        if terms.len() == 1 {
            terms[0].clone()
        } else {
            terms
                .iter()
                .map(|term| {
                    if term.contains('&') {
                        format!("({})", term)
                    } else {
                        term.clone()
                    }
                })
                .collect::<Vec<_>>()
                .join(" | ")
        }
    }
}

/// A product term: bits in `mask` are free, the others must equal `value`.
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
struct Cube {
    value: usize,
    mask: usize,
}

impl Cube {
    fn covers(&self, row: usize) -> bool {
        row & !self.mask == self.value & !self.mask
    }
}

fn minimal_cover(table: &TruthTable) -> Vec<Cube> {
    // Prime implicants by merging cubes
    let mut current: Vec<Cube> = (0..table.rows.len())
        .filter(|&row| table.rows[row])
        .map(|row| Cube {
            value: row,
            mask: 0,
        })
        .collect();
    let mut primes: Vec<Cube> = Vec::new();
    while !current.is_empty() {
        let mut merged = vec![false; current.len()];
        let mut next: Vec<Cube> = Vec::new();
        for i in 0..current.len() {
            for j in i + 1..current.len() {
                let (a, b) = (current[i], current[j]);
                let differ = (a.value ^ b.value) & !a.mask;
                if a.mask == b.mask && differ.count_ones() == 1 {
                    merged[i] = true;
                    merged[j] = true;
                    let cube = Cube {
                        value: a.value & !differ,
                        mask: a.mask | differ,
                    };
                    if !next.contains(&cube) {
                        next.push(cube);
                    }
                }
            }
        }
        for (index, cube) in current.iter().enumerate() {
            if !merged[index] && !primes.contains(cube) {
                primes.push(*cube);
            }
        }
        current = next;
    }

    // Greedy cover, largest cubes first, in a fixed order
    primes.sort_by_key(|cube| {
        (
            std::cmp::Reverse(cube.mask.count_ones()),
            cube.value,
            cube.mask,
        )
    });
    let mut left: Vec<usize> = (0..table.rows.len())
        .filter(|&row| table.rows[row])
        .collect();
    let mut cover = Vec::new();
    while !left.is_empty() {
        let best = *primes
            .iter()
            .max_by_key(|cube| {
                (
                    left.iter().filter(|&&row| cube.covers(row)).count(),
                    std::cmp::Reverse(**cube),
                )
            })
            .expect("primes cover the ones");
        left.retain(|&row| !best.covers(row));
        cover.push(best);
    }
    cover.sort_by_key(|cube| cube.value & !cube.mask);
    cover
}

#[cfg(test)]
mod tests {
    use super::*;

    fn vars(names: &[&str]) -> Vec<String> {
        names.iter().map(|name| name.to_string()).collect()
    }

    #[test]
    fn single_variable_and_inversion() {
        assert_eq!(
            TruthTable::from_fn(vars(&["D"]), |b| b[0]).expression(),
            "D"
        );
        assert_eq!(
            TruthTable::from_fn(vars(&["D"]), |b| !b[0]).expression(),
            "!D"
        );
    }

    #[test]
    fn scan_mux() {
        let table = TruthTable::from_fn(
            vars(&["D", "SCD", "SCE"]),
            |b| if b[2] { b[1] } else { b[0] },
        );
        assert_eq!(table.expression(), "(D&!SCE) | (SCD&SCE)");
        let difference = table.difference(2);
        assert_eq!(difference.vars, vars(&["D", "SCD"]));
        assert_eq!(difference.expression(), "(D&!SCD) | (!D&SCD)");
        assert_eq!(table.difference(0).expression(), "!SCE");
    }

    #[test]
    fn constants() {
        assert_eq!(
            TruthTable::from_fn(vars(&["A"]), |_| true).expression(),
            "1"
        );
        assert_eq!(
            TruthTable::from_fn(vars(&["A", "B"]), |b| b[0])
                .difference(0)
                .is_const(),
            Some(true)
        );
    }
}
