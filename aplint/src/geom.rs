// ------------------------------------------------------------
// geom.rs: rectangles, coverage and Manhattan slicing
// ------------------------------------------------------------

// Every coordinate is a whole number of 0.0001 um, so that GDS database
// units and LEF decimals meet on one exact integer grid.
pub const UNITS_PER_UM: i64 = 10_000;

pub fn to_um(value: i64) -> f64 {
    value as f64 / UNITS_PER_UM as f64
}

// a decimal number of microns, exactly, or None where it is finer than a unit
pub fn parse_um(text: &str) -> Option<i64> {
    let text = text.trim();
    let (negative, digits) = match text.strip_prefix('-') {
        Some(rest) => (true, rest),
        None => (false, text.strip_prefix('+').unwrap_or(text)),
    };
    let (whole, fraction) = match digits.split_once('.') {
        Some((w, f)) => (w, f),
        None => (digits, ""),
    };
    if whole.is_empty() && fraction.is_empty() {
        return None;
    }
    if !whole.chars().all(|c| c.is_ascii_digit()) || !fraction.chars().all(|c| c.is_ascii_digit()) {
        return None;
    }
    let fraction = fraction.trim_end_matches('0');
    if fraction.len() > 4 {
        return None;
    }
    let whole: i64 = if whole.is_empty() { 0 } else { whole.parse().ok()? };
    let mut scaled: i64 = 0;
    for (i, c) in fraction.chars().enumerate() {
        scaled += (c as i64 - '0' as i64) * 10_i64.pow(3 - i as u32);
    }
    let value = whole.checked_mul(UNITS_PER_UM)?.checked_add(scaled)?;
    Some(if negative { -value } else { value })
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Rect {
    pub x1: i64,
    pub y1: i64,
    pub x2: i64,
    pub y2: i64,
}

impl Rect {
    pub fn new(xa: i64, ya: i64, xb: i64, yb: i64) -> Rect {
        Rect { x1: xa.min(xb), y1: ya.min(yb), x2: xa.max(xb), y2: ya.max(yb) }
    }

    pub fn centred(x: i64, y: i64, template: &Rect) -> Rect {
        Rect { x1: x + template.x1, y1: y + template.y1, x2: x + template.x2, y2: y + template.y2 }
    }

    pub fn is_empty(&self) -> bool {
        self.x2 <= self.x1 || self.y2 <= self.y1
    }

    pub fn width(&self) -> i64 {
        self.x2 - self.x1
    }

    pub fn height(&self) -> i64 {
        self.y2 - self.y1
    }

    pub fn area(&self) -> i128 {
        self.width() as i128 * self.height() as i128
    }

    pub fn centre(&self) -> (i64, i64) {
        ((self.x1 + self.x2) / 2, (self.y1 + self.y2) / 2)
    }

    // shared area, not a shared edge
    pub fn overlaps(&self, other: &Rect) -> bool {
        self.x1 < other.x2 && other.x1 < self.x2 && self.y1 < other.y2 && other.y1 < self.y2
    }

    // shared area or a shared edge of some length; a shared corner does not connect
    pub fn connects(&self, other: &Rect) -> bool {
        let dx = self.x1.max(other.x1) <= self.x2.min(other.x2);
        let dy = self.y1.max(other.y1) <= self.y2.min(other.y2);
        let lx = self.x2.min(other.x2) - self.x1.max(other.x1);
        let ly = self.y2.min(other.y2) - self.y1.max(other.y1);
        dx && dy && (lx > 0 || ly > 0)
    }

    pub fn contains_point(&self, x: i64, y: i64) -> bool {
        self.x1 <= x && x <= self.x2 && self.y1 <= y && y <= self.y2
    }

    pub fn intersection(&self, other: &Rect) -> Option<Rect> {
        let r = Rect {
            x1: self.x1.max(other.x1),
            y1: self.y1.max(other.y1),
            x2: self.x2.min(other.x2),
            y2: self.y2.min(other.y2),
        };
        if r.is_empty() { None } else { Some(r) }
    }

    // the parts of self outside other, as at most four rectangles
    pub fn subtract(&self, other: &Rect) -> Vec<Rect> {
        let cut = match self.intersection(other) {
            None => return vec![*self],
            Some(cut) => cut,
        };
        let mut parts = Vec::with_capacity(4);
        if cut.y1 > self.y1 {
            parts.push(Rect { x1: self.x1, y1: self.y1, x2: self.x2, y2: cut.y1 });
        }
        if cut.y2 < self.y2 {
            parts.push(Rect { x1: self.x1, y1: cut.y2, x2: self.x2, y2: self.y2 });
        }
        if cut.x1 > self.x1 {
            parts.push(Rect { x1: self.x1, y1: cut.y1, x2: cut.x1, y2: cut.y2 });
        }
        if cut.x2 < self.x2 {
            parts.push(Rect { x1: cut.x2, y1: cut.y1, x2: self.x2, y2: cut.y2 });
        }
        parts
    }

    pub fn bounding(rects: &[Rect]) -> Option<Rect> {
        let first = rects.first()?;
        Some(rects.iter().fold(*first, |b, r| Rect {
            x1: b.x1.min(r.x1),
            y1: b.y1.min(r.y1),
            x2: b.x2.max(r.x2),
            y2: b.y2.max(r.y2),
        }))
    }

    pub fn describe(&self) -> String {
        format!(
            "({:.4}, {:.4}) to ({:.4}, {:.4})",
            to_um(self.x1), to_um(self.y1), to_um(self.x2), to_um(self.y2)
        )
    }
}

// the parts of target that no rectangle of cover reaches
pub fn uncovered(target: &Rect, cover: &[Rect]) -> Vec<Rect> {
    let mut left = vec![*target];
    for c in cover.iter().filter(|c| c.overlaps(target)) {
        left = left.iter().flat_map(|r| r.subtract(c)).collect();
        if left.is_empty() {
            break;
        }
    }
    left
}

pub fn area(rects: &[Rect]) -> i128 {
    rects.iter().map(|r| r.area()).sum()
}

// the first square of the given side that lies wholly inside the union of
// the rectangles; a square that fits can slide left and down until its
// sides meet a left and a bottom edge, so those corners are enough
pub fn square_inside(rects: &[Rect], side: i64) -> Option<Rect> {
    let mut xs: Vec<i64> = rects.iter().map(|r| r.x1).collect();
    let mut ys: Vec<i64> = rects.iter().map(|r| r.y1).collect();
    xs.sort_unstable();
    xs.dedup();
    ys.sort_unstable();
    ys.dedup();
    for &y in &ys {
        for &x in &xs {
            let square = Rect::new(x, y, x + side, y + side);
            if uncovered(&square, rects).is_empty() {
                return Some(square);
            }
        }
    }
    None
}

#[derive(Debug, PartialEq)]
pub struct NotManhattan {
    pub x: i64,
    pub y: i64,
}

// a closed Manhattan polygon as horizontal slabs, filled by the even-odd rule
pub fn polygon_rects(points: &[(i64, i64)]) -> Result<Vec<Rect>, NotManhattan> {
    let mut pts: Vec<(i64, i64)> = points.to_vec();
    if pts.len() > 1 && pts.first() == pts.last() {
        pts.pop();
    }
    let n = pts.len();
    let mut verticals = Vec::new();
    for i in 0..n {
        let (a, b) = (pts[i], pts[(i + 1) % n]);
        if a.0 != b.0 && a.1 != b.1 {
            return Err(NotManhattan { x: a.0, y: a.1 });
        }
        if a.0 == b.0 && a.1 != b.1 {
            verticals.push((a.0, a.1.min(b.1), a.1.max(b.1)));
        }
    }
    let mut ys: Vec<i64> = pts.iter().map(|p| p.1).collect();
    ys.sort_unstable();
    ys.dedup();
    let mut rects = Vec::new();
    for w in ys.windows(2) {
        let (ya, yb) = (w[0], w[1]);
        let mut xs: Vec<i64> = verticals
            .iter()
            .filter(|(_, lo, hi)| *lo <= ya && yb <= *hi)
            .map(|(x, _, _)| *x)
            .collect();
        xs.sort_unstable();
        for pair in xs.chunks(2) {
            if pair.len() == 2 && pair[0] < pair[1] {
                rects.push(Rect { x1: pair[0], y1: ya, x2: pair[1], y2: yb });
            }
        }
    }
    Ok(rects)
}

// a Manhattan path as one rectangle a segment; ends are extended by begin
// and end, and inner joints by half the width, which fills square corners
pub fn path_rects(points: &[(i64, i64)], width: i64, begin: i64, end: i64) -> Result<Vec<Rect>, NotManhattan> {
    let half = width / 2;
    let last = points.len().saturating_sub(2);
    let mut rects = Vec::new();
    for (i, w) in points.windows(2).enumerate() {
        let (a, b) = (w[0], w[1]);
        if a.0 != b.0 && a.1 != b.1 {
            return Err(NotManhattan { x: a.0, y: a.1 });
        }
        let start = if i == 0 { begin } else { half };
        let stop = if i == last { end } else { half };
        let r = if a.1 == b.1 {
            let (lo, hi, lo_ext, hi_ext) = if a.0 <= b.0 { (a.0, b.0, start, stop) } else { (b.0, a.0, stop, start) };
            Rect::new(lo - lo_ext, a.1 - half, hi + hi_ext, a.1 + half)
        } else {
            let (lo, hi, lo_ext, hi_ext) = if a.1 <= b.1 { (a.1, b.1, start, stop) } else { (b.1, a.1, stop, start) };
            Rect::new(a.0 - half, lo - lo_ext, a.0 + half, hi + hi_ext)
        };
        rects.push(r);
    }
    Ok(rects)
}

// groups of rectangles joined by shared area or edges, as an index a rectangle
pub fn components(rects: &[Rect]) -> Vec<usize> {
    let mut sets = DisjointSets::new(rects.len());
    let mut order: Vec<usize> = (0..rects.len()).collect();
    order.sort_by_key(|&i| rects[i].x1);
    for (k, &i) in order.iter().enumerate() {
        for &j in &order[k + 1..] {
            if rects[j].x1 > rects[i].x2 {
                break;
            }
            if rects[i].connects(&rects[j]) {
                sets.join(i, j);
            }
        }
    }
    (0..rects.len()).map(|i| sets.find(i)).collect()
}

pub struct DisjointSets {
    parent: Vec<usize>,
}

impl DisjointSets {
    pub fn new(n: usize) -> DisjointSets {
        DisjointSets { parent: (0..n).collect() }
    }

    pub fn find(&mut self, i: usize) -> usize {
        let mut root = i;
        while self.parent[root] != root {
            root = self.parent[root];
        }
        let mut node = i;
        while self.parent[node] != root {
            let next = self.parent[node];
            self.parent[node] = root;
            node = next;
        }
        root
    }

    pub fn join(&mut self, a: usize, b: usize) {
        let (ra, rb) = (self.find(a), self.find(b));
        if ra != rb {
            self.parent[ra.max(rb)] = ra.min(rb);
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn r(x1: i64, y1: i64, x2: i64, y2: i64) -> Rect {
        Rect::new(x1, y1, x2, y2)
    }

    #[test]
    fn a_square_fits_across_pieces_in_either_order() {
        let halves = [r(0, 0, 50, 100), r(50, 0, 100, 100)];
        for pieces in [halves, [halves[1], halves[0]]] {
            assert_eq!(square_inside(&pieces, 100), Some(r(0, 0, 100, 100)));
            assert_eq!(square_inside(&pieces, 101), None);
        }
        // an L of two 100-wide arms holds a 100 square, not a 101 one
        let l = [r(0, 0, 100, 400), r(100, 0, 400, 100)];
        assert!(square_inside(&l, 100).is_some());
        assert_eq!(square_inside(&l, 101), None);
        assert_eq!(square_inside(&[], 1), None);
    }

    #[test]
    fn microns_parse_exactly() {
        assert_eq!(parse_um("12.420"), Some(124_200));
        assert_eq!(parse_um("-0.085"), Some(-850));
        assert_eq!(parse_um("0.0025"), Some(25));
        assert_eq!(parse_um("3"), Some(30_000));
        assert_eq!(parse_um("0.00001"), None);
        assert_eq!(parse_um("1.2.3"), None);
        assert_eq!(parse_um("abc"), None);
        assert_eq!(parse_um(""), None);
    }

    #[test]
    fn coverage_leaves_the_gap() {
        let target = r(0, 0, 10, 10);
        assert!(uncovered(&target, &[r(0, 0, 10, 10)]).is_empty());
        assert!(uncovered(&target, &[r(0, 0, 5, 10), r(5, 0, 10, 10)]).is_empty());
        let left = uncovered(&target, &[r(0, 0, 5, 10), r(6, 0, 10, 10)]);
        assert_eq!(area(&left), 10);
        assert_eq!(left, vec![r(5, 0, 6, 10)]);
    }

    #[test]
    fn an_l_shape_slices_into_two_slabs() {
        let l = polygon_rects(&[(0, 0), (10, 0), (10, 4), (4, 4), (4, 10), (0, 10), (0, 0)]).unwrap();
        assert_eq!(l, vec![r(0, 0, 10, 4), r(0, 4, 4, 10)]);
        assert_eq!(polygon_rects(&[(0, 0), (10, 5), (0, 10)]), Err(NotManhattan { x: 0, y: 0 }));
    }

    #[test]
    fn a_flush_path_fills_its_corner() {
        let p = path_rects(&[(0, 0), (100, 0), (100, 100)], 20, 0, 0).unwrap();
        assert_eq!(p, vec![r(0, -10, 110, 10), r(90, -10, 110, 100)]);
    }

    #[test]
    fn corners_do_not_connect_but_edges_do() {
        assert!(r(0, 0, 10, 10).connects(&r(10, 0, 20, 10)));
        assert!(!r(0, 0, 10, 10).connects(&r(10, 10, 20, 20)));
        let groups = components(&[r(0, 0, 10, 10), r(20, 0, 30, 10), r(10, 5, 20, 6)]);
        assert_eq!(groups[0], groups[1]);
        let apart = components(&[r(0, 0, 10, 10), r(11, 0, 20, 10)]);
        assert_ne!(apart[0], apart[1]);
    }
}
