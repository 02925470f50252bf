//! Boolean functions in Liberty syntax ("A1*A2", "!(A1^A2)", "A+B"), for
//! choosing the input vectors of clocked cells; and the data variables of a
//! precharged cell (a differential pair X / X_N is one variable, X_N driven
//! as the complement of X).

use crate::error::{Error, Result};
use crate::geom::{Cell, PinDir};

#[derive(Debug, Clone)]
enum Expr {
    Const(bool),
    Var(String),
    Not(Box<Expr>),
    And(Vec<Expr>),
    Or(Vec<Expr>),
    Xor(Vec<Expr>),
}

struct Parser<'a> {
    s: &'a [u8],
    i: usize,
}

impl Parser<'_> {
    fn ws(&mut self) {
        while self.i < self.s.len() && self.s[self.i] == b' ' {
            self.i += 1;
        }
    }
    fn peek(&mut self) -> Option<u8> {
        self.ws();
        self.s.get(self.i).copied()
    }
    // or := and ('+' and)* ; and := xor (('*'|'&') xor)* ; xor := un ('^' un)*
    fn or(&mut self) -> Result<Expr> {
        let mut v = vec![self.and()?];
        while matches!(self.peek(), Some(b'+') | Some(b'|')) {
            self.i += 1;
            v.push(self.and()?);
        }
        Ok(if v.len() == 1 { v.pop().unwrap() } else { Expr::Or(v) })
    }
    fn and(&mut self) -> Result<Expr> {
        let mut v = vec![self.xor()?];
        while matches!(self.peek(), Some(b'*') | Some(b'&')) {
            self.i += 1;
            v.push(self.xor()?);
        }
        Ok(if v.len() == 1 { v.pop().unwrap() } else { Expr::And(v) })
    }
    fn xor(&mut self) -> Result<Expr> {
        let mut v = vec![self.unary()?];
        while self.peek() == Some(b'^') {
            self.i += 1;
            v.push(self.unary()?);
        }
        Ok(if v.len() == 1 { v.pop().unwrap() } else { Expr::Xor(v) })
    }
    fn unary(&mut self) -> Result<Expr> {
        match self.peek() {
            Some(b'!') => {
                self.i += 1;
                Ok(Expr::Not(Box::new(self.unary()?)))
            }
            Some(b'(') => {
                self.i += 1;
                let e = self.or()?;
                if self.peek() != Some(b')') {
                    return Err(Error::msg("unbalanced parenthesis"));
                }
                self.i += 1;
                Ok(e)
            }
            Some(c) if c.is_ascii_alphanumeric() || c == b'_' => {
                let st = self.i;
                while self.i < self.s.len() && (self.s[self.i].is_ascii_alphanumeric() || self.s[self.i] == b'_') {
                    self.i += 1;
                }
                let w = std::str::from_utf8(&self.s[st..self.i]).unwrap();
                Ok(match w {
                    "1" => Expr::Const(true),
                    "0" => Expr::Const(false),
                    _ => Expr::Var(w.to_string()),
                })
            }
            _ => Err(Error::msg("unexpected character")),
        }
    }
}

/// A parsed function.
#[derive(Debug, Clone)]
pub struct Func(Expr);

impl Func {
    pub fn parse(text: &str) -> Result<Func> {
        let mut p = Parser { s: text.as_bytes(), i: 0 };
        let e = p.or().map_err(|e| Error::msg(format!("function \"{text}\": {e}")))?;
        if p.peek().is_some() {
            return Err(Error::msg(format!("function \"{text}\": trailing text")));
        }
        Ok(Func(e))
    }
    /// Value with `val(name)` giving each variable.
    pub fn eval(&self, val: &dyn Fn(&str) -> bool) -> bool {
        fn ev(e: &Expr, val: &dyn Fn(&str) -> bool) -> bool {
            match e {
                Expr::Const(b) => *b,
                Expr::Var(v) => val(v),
                Expr::Not(x) => !ev(x, val),
                Expr::And(v) => v.iter().all(|x| ev(x, val)),
                Expr::Or(v) => v.iter().any(|x| ev(x, val)),
                Expr::Xor(v) => v.iter().fold(false, |a, x| a ^ ev(x, val)),
            }
        }
        ev(&self.0, val)
    }
}

/// The data side of a precharged cell: its variables (in pin order), each
/// with the complement pin if the cell takes the pair, and its outputs with
/// their functions.
#[derive(Debug, Clone)]
pub struct DataPort {
    pub clock: String,
    /// (variable pin, complement pin)
    pub vars: Vec<(String, Option<String>)>,
    pub outputs: Vec<(String, Func)>,
}

/// A vector: one bit per variable, first = first variable.
pub type Vector = Vec<bool>;

pub fn vec_text(v: &Vector) -> String {
    v.iter().map(|b| if *b { '1' } else { '0' }).collect()
}

impl DataPort {
    pub fn of(c: &Cell, clock: &str) -> Result<DataPort> {
        let ins: Vec<&str> =
            c.pins.iter().filter(|p| p.dir == PinDir::Input && p.name != clock).map(|p| p.name.as_str()).collect();
        let mut vars = Vec::new();
        for p in &ins {
            if let Some(base) = p.strip_suffix("_N") {
                if ins.contains(&base) {
                    continue;
                }
            }
            let comp = format!("{p}_N");
            vars.push((p.to_string(), ins.contains(&comp.as_str()).then_some(comp)));
        }
        let mut outputs = Vec::new();
        for (o, f) in &c.logic {
            outputs.push((o.clone(), Func::parse(f).map_err(|e| Error::msg(format!("{}: {e}", c.name)))?));
        }
        if outputs.len() != 2 {
            return Err(Error::msg(format!("{}: a precharged cell needs two complementary outputs", c.name)));
        }
        Ok(DataPort { clock: clock.to_string(), vars, outputs })
    }

    /// The data side of a domino gate (Seq::Domino): like `of`, but one
    /// output (precharged low, rising once its function is true).
    pub fn domino(c: &Cell, clock: &str) -> Result<DataPort> {
        let mut ins: Vec<(String, Option<String>)> = Vec::new();
        for p in c.pins.iter().filter(|p| p.dir == PinDir::Input && p.name != clock) {
            ins.push((p.name.clone(), None));
        }
        let mut outputs = Vec::new();
        for (o, f) in &c.logic {
            outputs.push((o.clone(), Func::parse(f).map_err(|e| Error::msg(format!("{}: {e}", c.name)))?));
        }
        if outputs.len() != 1 {
            return Err(Error::msg(format!("{}: a domino gate needs one output", c.name)));
        }
        Ok(DataPort { clock: clock.to_string(), vars: ins, outputs })
    }

    /// Evaluated value of output k for a vector.
    pub fn value(&self, k: usize, v: &Vector) -> bool {
        self.outputs[k].1.eval(&|name| self.vars.iter().position(|(x, _)| x == name).map(|i| v[i]).unwrap_or(false))
    }

    /// The output that falls (is evaluated low) on a vector; an error if the
    /// outputs are not complementary there.
    pub fn falling(&self, v: &Vector) -> Result<usize> {
        match (self.value(0, v), self.value(1, v)) {
            (false, true) => Ok(0),
            (true, false) => Ok(1),
            _ => Err(Error::msg(format!("outputs not complementary for vector {}", vec_text(v)))),
        }
    }

    /// Representative vectors, deduplicated in a fixed order: all zeros,
    /// all ones, each variable alone high, each alone low.
    pub fn candidates(&self) -> Vec<Vector> {
        let n = self.vars.len();
        let mut out: Vec<Vector> = vec![vec![false; n], vec![true; n]];
        for i in 0..n {
            out.push((0..n).map(|j| j == i).collect());
        }
        for i in 0..n {
            out.push((0..n).map(|j| j != i).collect());
        }
        let mut uniq: Vec<Vector> = Vec::new();
        for v in out {
            if !uniq.contains(&v) {
                uniq.push(v);
            }
        }
        uniq
    }

    /// A vector for the other variables under which variable i decides the
    /// outputs (others all ones, else all zeros, else the first such vector
    /// in counting order); bit i is false in the result.
    pub fn sensitizing(&self, i: usize) -> Result<Vector> {
        let n = self.vars.len();
        let flips = |v: &Vector| {
            let mut a = v.clone();
            a[i] = false;
            let mut b = v.clone();
            b[i] = true;
            self.value(0, &a) != self.value(0, &b)
        };
        let mut tries: Vec<Vector> = vec![(0..n).map(|j| j != i).collect(), vec![false; n]];
        if n <= 12 {
            for m in 0..(1u32 << n) {
                tries.push((0..n).map(|j| j != i && (m >> j) & 1 == 1).collect());
            }
        }
        tries
            .into_iter()
            .find(|v| flips(v))
            .ok_or_else(|| Error::msg(format!("input {} never decides the outputs", self.vars[i].0)))
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    #[test]
    fn functions() {
        let f = Func::parse("!(A1*A2*A3)").unwrap();
        assert!(!f.eval(&|_| true));
        assert!(f.eval(&|v| v != "A2"));
        let x = Func::parse("A1^A2^A3").unwrap();
        assert!(x.eval(&|v| v == "A3"));
        assert!(!x.eval(&|v| v != "A3"));
        let o = Func::parse("A+B*!C").unwrap();
        assert!(o.eval(&|v| v == "B"));
        assert!(!o.eval(&|v| v == "C" || v == "B"));
    }
}
