// Truth tables and sums of products

use std::collections::BTreeSet;

/// A partial truth table; bit i of a row index is variable i, and None is a don't-care.
#[derive(Clone, Debug, PartialEq)]
pub struct Table {
    pub variables: Vec<String>,
    pub rows: Vec<Option<bool>>,
}

/// A product term: variable index and whether it appears uncomplemented.
pub type Term = Vec<(usize, bool)>;

#[derive(Clone, Debug, PartialEq)]
pub enum Sop {
    Constant(bool),
    Terms(Vec<Term>),
}

const EXACT_PRIMES: usize = 24;

impl Table {
    pub fn new(variables: Vec<String>) -> Table {
        let rows = vec![None; 1 << variables.len()];
        Table { variables, rows }
    }

    /// Set a row; a row already set to the other value is a conflict.
    pub fn set(&mut self, row: usize, value: bool) -> Result<(), ()> {
        match self.rows[row] {
            Some(earlier) if earlier != value => Err(()),
            _ => {
                self.rows[row] = Some(value);
                Ok(())
            }
        }
    }

    pub fn row(bits: &[u8]) -> usize {
        bits.iter().enumerate().map(|(position, &bit)| (bit as usize) << position).sum()
    }

    pub fn depends_on(&self, variable: usize) -> bool {
        let mask = 1 << variable;
        (0..self.rows.len()).filter(|row| row & mask == 0).any(|row| {
            matches!((self.rows[row], self.rows[row | mask]), (Some(low), Some(high)) if low != high)
        })
    }

    pub fn support(&self) -> Vec<usize> {
        (0..self.variables.len()).filter(|&variable| self.depends_on(variable)).collect()
    }

    pub fn is_defined(&self) -> bool {
        self.rows.iter().any(|row| row.is_some())
    }

    /// Table over the kept variables, or None when two rows that agree on them disagree.
    pub fn project(&self, keep: &[usize]) -> Option<Table> {
        let mut table = Table::new(keep.iter().map(|&variable| self.variables[variable].clone()).collect());
        for (row, value) in self.rows.iter().enumerate() {
            let Some(value) = value else { continue };
            let projected: usize =
                keep.iter().enumerate().map(|(position, &variable)| ((row >> variable) & 1) << position).sum();
            table.set(projected, *value).ok()?;
        }
        Some(table)
    }

    /// Table with one variable fixed and removed.
    pub fn cofactor(&self, variable: usize, value: bool) -> Table {
        let keep: Vec<usize> = (0..self.variables.len()).filter(|&other| other != variable).collect();
        let mut table = Table::new(keep.iter().map(|&other| self.variables[other].clone()).collect());
        for (row, found) in self.rows.iter().enumerate() {
            if ((row >> variable) & 1 == 1) != value {
                continue;
            }
            if let Some(found) = found {
                let projected: usize =
                    keep.iter().enumerate().map(|(position, &other)| ((row >> other) & 1) << position).sum();
                table.rows[projected] = Some(*found);
            }
        }
        table
    }

    pub fn variable(&self, name: &str) -> Option<usize> {
        self.variables.iter().position(|variable| variable == name)
    }

    /// Whether every defined row equals one literal.
    pub fn is_literal(&self, variable: usize, positive: bool) -> bool {
        self.is_defined()
            && self.rows.iter().enumerate().all(|(row, value)| match value {
                Some(value) => *value == (((row >> variable) & 1 == 1) == positive),
                None => true,
            })
    }

    /// Whether swapping two variables leaves every pair of defined rows equal.
    pub fn symmetric(&self, first: usize, second: usize) -> bool {
        (0..self.rows.len()).all(|row| {
            let a = (row >> first) & 1;
            let b = (row >> second) & 1;
            let swapped = (row & !(1 << first) & !(1 << second)) | (b << first) | (a << second);
            match (self.rows[row], self.rows[swapped]) {
                (Some(x), Some(y)) => x == y,
                _ => true,
            }
        })
    }

    /// Smallest set of variables that determines every defined row; among sets of one size,
    /// the first that holds `prefer` wins.
    pub fn smallest_support(&self, prefer: Option<usize>) -> Vec<usize> {
        let count = self.variables.len();
        for size in 0..=count {
            let mut fitting: Vec<Vec<usize>> = Vec::new();
            for code in 0u32..(1 << count) {
                if code.count_ones() as usize != size {
                    continue;
                }
                let subset: Vec<usize> = (0..count).filter(|&variable| (code >> variable) & 1 == 1).collect();
                if self.project(&subset).is_some() {
                    fitting.push(subset);
                }
            }
            if let Some(pick) = fitting
                .iter()
                .find(|subset| prefer.is_some_and(|variable| subset.contains(&variable)))
                .or(fitting.first())
            {
                return pick.clone();
            }
        }
        (0..count).collect()
    }

    /// Minimal sum of products (Quine-McCluskey, exact cover for small tables).
    pub fn minimise(&self) -> Sop {
        let on: Vec<u32> = self.rows.iter().enumerate().filter(|(_, value)| **value == Some(true)).map(|(row, _)| row as u32).collect();
        let off = self.rows.contains(&Some(false));
        if on.is_empty() {
            return Sop::Constant(false);
        }
        if !off {
            return Sop::Constant(true);
        }

        // find prime implicants as (value, dashes)
        let mut current: BTreeSet<(u32, u32)> = self
            .rows
            .iter()
            .enumerate()
            .filter(|(_, value)| **value != Some(false))
            .map(|(row, _)| (row as u32, 0))
            .collect();
        let mut primes: Vec<(u32, u32)> = Vec::new();
        while !current.is_empty() {
            let mut next: BTreeSet<(u32, u32)> = BTreeSet::new();
            let mut used: BTreeSet<(u32, u32)> = BTreeSet::new();
            let list: Vec<(u32, u32)> = current.iter().copied().collect();
            for (index, &(value, dashes)) in list.iter().enumerate() {
                for &(other, other_dashes) in &list[index + 1..] {
                    let difference = value ^ other;
                    if dashes == other_dashes && difference.count_ones() == 1 {
                        next.insert((value & !difference, dashes | difference));
                        used.insert((value, dashes));
                        used.insert((other, other_dashes));
                    }
                }
            }
            primes.extend(list.into_iter().filter(|implicant| !used.contains(implicant)));
            current = next;
        }
        let covers = |(value, dashes): (u32, u32), row: u32| row & !dashes == value;
        primes.retain(|&prime| on.iter().any(|&row| covers(prime, row)));
        let literals = |(_, dashes): (u32, u32)| self.variables.len() as u32 - dashes.count_ones();

        // take the essential primes, then cover the rest with as few terms and literals as possible
        let mut chosen: Vec<(u32, u32)> = Vec::new();
        for &row in &on {
            let covering: Vec<(u32, u32)> = primes.iter().copied().filter(|&prime| covers(prime, row)).collect();
            if covering.len() == 1 && !chosen.contains(&covering[0]) {
                chosen.push(covering[0]);
            }
        }
        let left: Vec<u32> = on.iter().copied().filter(|&row| !chosen.iter().any(|&prime| covers(prime, row))).collect();
        let spare: Vec<(u32, u32)> = primes.iter().copied().filter(|prime| !chosen.contains(prime)).collect();
        if !left.is_empty() && spare.len() <= EXACT_PRIMES {
            'sizes: for size in 1..=spare.len() {
                let mut best: Option<(u32, Vec<(u32, u32)>)> = None;
                for combination in combinations(spare.len(), size) {
                    let picked: Vec<(u32, u32)> = combination.iter().map(|&index| spare[index]).collect();
                    if left.iter().all(|&row| picked.iter().any(|&prime| covers(prime, row))) {
                        let cost: u32 = picked.iter().map(|&prime| literals(prime)).sum();
                        if best.as_ref().is_none_or(|(lowest, _)| cost < *lowest) {
                            best = Some((cost, picked));
                        }
                    }
                }
                if let Some((_, picked)) = best {
                    chosen.extend(picked);
                    break 'sizes;
                }
            }
        } else if !left.is_empty() {
            let mut left = left;
            while !left.is_empty() {
                let &prime = spare
                    .iter()
                    .max_by_key(|&&prime| left.iter().filter(|&&row| covers(prime, row)).count())
                    .unwrap();
                left.retain(|&row| !covers(prime, row));
                chosen.push(prime);
            }
        }

        let mut terms: Vec<Term> = chosen
            .iter()
            .map(|&(value, dashes)| {
                (0..self.variables.len())
                    .filter(|&variable| (dashes >> variable) & 1 == 0)
                    .map(|variable| (variable, (value >> variable) & 1 == 1))
                    .collect()
            })
            .collect();
        terms.sort_by_key(|term| term.iter().map(|&(variable, positive)| (variable, !positive)).collect::<Vec<_>>());
        Sop::Terms(terms)
    }
}

fn combinations(count: usize, size: usize) -> Vec<Vec<usize>> {
    let mut found = Vec::new();
    let mut current = Vec::new();
    fn walk(start: usize, count: usize, size: usize, current: &mut Vec<usize>, found: &mut Vec<Vec<usize>>) {
        if current.len() == size {
            found.push(current.clone());
            return;
        }
        for index in start..count {
            current.push(index);
            walk(index + 1, count, size, current, found);
            current.pop();
        }
    }
    walk(0, count, size, &mut current, &mut found);
    found
}

impl Sop {
    /// Liberty form: `D`, `!RESET_B`, `(D&!SCE) | (SCD&SCE)`.
    pub fn format(&self, names: &[String]) -> String {
        match self {
            Sop::Constant(value) => if *value { "1" } else { "0" }.to_string(),
            Sop::Terms(terms) => {
                let products: Vec<String> = terms
                    .iter()
                    .map(|term| {
                        term.iter()
                            .map(|&(variable, positive)| {
                                format!("{}{}", if positive { "" } else { "!" }, names[variable])
                            })
                            .collect::<Vec<_>>()
                            .join("&")
                    })
                    .collect();
                if products.len() == 1 {
                    return products[0].clone();
                }
                products
                    .iter()
                    .zip(terms)
                    .map(|(product, term)| if term.len() > 1 { format!("({})", product) } else { product.clone() })
                    .collect::<Vec<_>>()
                    .join(" | ")
            }
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn table(names: &[&str], function: impl Fn(&[bool]) -> Option<bool>) -> Table {
        let mut table = Table::new(names.iter().map(|name| name.to_string()).collect());
        for row in 0..table.rows.len() {
            let bits: Vec<bool> = (0..names.len()).map(|variable| (row >> variable) & 1 == 1).collect();
            table.rows[row] = function(&bits);
        }
        table
    }

    #[test]
    fn multiplexers_minimise_to_two_terms() {
        println!("minimising the scan and enable multiplexers");
        let scan = table(&["D", "SCD", "SCE"], |bit| Some(if bit[2] { bit[1] } else { bit[0] }));
        let text = scan.minimise().format(&scan.variables);
        println!("  {}", text);
        assert_eq!(text, "(D&!SCE) | (SCD&SCE)");

        let enable = table(&["D", "DE", "IQ"], |bit| Some(if bit[1] { bit[0] } else { bit[2] }));
        let text = enable.minimise().format(&enable.variables);
        println!("  {}", text);
        assert_eq!(text, "(D&DE) | (!DE&IQ)");
    }

    #[test]
    fn constants_literals_and_dont_cares() {
        println!("constants, single literals and don't-cares");
        let zero = table(&["A"], |_| Some(false));
        assert_eq!(zero.minimise(), Sop::Constant(false));
        let one = table(&["A"], |bit| if bit[0] { Some(true) } else { None });
        assert_eq!(one.minimise(), Sop::Constant(true));
        let clear = table(&["RESET_B"], |bit| Some(!bit[0]));
        assert_eq!(clear.minimise().format(&clear.variables), "!RESET_B");

        // Q equals IQ wherever it is defined, and D only where the latch is open
        let partial = table(&["D", "GATE", "IQ"], |bit| if bit[1] && bit[0] != bit[2] { None } else { Some(bit[2]) });
        let support = partial.smallest_support(Some(2));
        assert_eq!(support, vec![2]);
        let narrowed = partial.project(&support).unwrap();
        assert_eq!(narrowed.minimise().format(&narrowed.variables), "IQ");
    }

    fn satisfied(sop: &Sop, row: usize) -> bool {
        match sop {
            Sop::Constant(value) => *value,
            Sop::Terms(terms) => terms
                .iter()
                .any(|term| term.iter().all(|&(variable, positive)| ((row >> variable) & 1 == 1) == positive)),
        }
    }

    #[test]
    fn parity_primes_are_all_essential() {
        for count in [5, 6] {
            let names: Vec<String> = (0..count).map(|index| format!("A{}", index)).collect();
            let refs: Vec<&str> = names.iter().map(|name| name.as_str()).collect();
            let parity = table(&refs, |bit| Some(bit.iter().filter(|&&value| value).count() % 2 == 1));
            let sop = parity.minimise();
            let Sop::Terms(terms) = &sop else { panic!("parity is not constant") };
            println!("parity of {} inputs: {} terms", count, terms.len());
            assert_eq!(terms.len(), 1 << (count - 1));
            for row in 0..parity.rows.len() {
                assert_eq!(satisfied(&sop, row), parity.rows[row].unwrap(), "row {}", row);
            }
        }
    }

    #[test]
    fn seeded_functions_are_covered_correctly() {
        let mut seed: u64 = 0x2545_f491_4f6c_dd1d;
        let mut next = move || {
            seed ^= seed << 13;
            seed ^= seed >> 7;
            seed ^= seed << 17;
            seed
        };
        let start = std::time::Instant::now();
        for trial in 0..40 {
            let count = 6 + trial % 2;
            let names: Vec<String> = (0..count).map(|index| format!("A{}", index)).collect();
            let mut function = Table::new(names);
            for row in 0..function.rows.len() {
                function.rows[row] = match next() % 5 {
                    0 => None,
                    1 | 2 => Some(true),
                    _ => Some(false),
                };
            }
            let sop = function.minimise();
            for row in 0..function.rows.len() {
                if let Some(value) = function.rows[row] {
                    assert_eq!(satisfied(&sop, row), value, "trial {} row {}", trial, row);
                }
            }
        }
        println!("40 seeded functions of 6 and 7 inputs covered in {:.2} s", start.elapsed().as_secs_f64());
    }

    #[test]
    fn symmetry_and_cofactors() {
        println!("symmetric inputs and cofactors");
        let nor = table(&["GATE", "SCE", "IQ"], |bit| Some(bit[0] || bit[1]));
        assert!(nor.symmetric(0, 1));
        assert!(!nor.symmetric(0, 2));
        assert!(!nor.depends_on(2));
        assert_eq!(nor.support(), vec![0, 1]);

        let enable = table(&["D", "DE", "IQ"], |bit| Some(if bit[1] { bit[0] } else { bit[2] }));
        let hold = enable.cofactor(1, false);
        assert!(hold.is_literal(hold.variable("IQ").unwrap(), true));
        let load = enable.cofactor(1, true);
        assert!(!load.depends_on(load.variable("IQ").unwrap()));

        println!("a conflicting row is refused");
        let mut conflict = Table::new(vec!["A".into()]);
        conflict.set(0, true).unwrap();
        assert!(conflict.set(0, false).is_err());
        assert!(conflict.set(0, true).is_ok());
    }
}
