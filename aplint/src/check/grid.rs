// ------------------------------------------------------------
// grid.rs: row height, whole sites, grid and pin lattice
// ------------------------------------------------------------
use crate::cell::{um, um2, Cell, Check, Context, Outcome};
use crate::geom::{area, uncovered, Rect};
use std::collections::BTreeMap;

pub struct Grid;

const NAME: &str = "grid";

// lattice positions offset + k * pitch inside lo..hi
pub fn positions(pitch: i64, offset: i64, lo: i64, hi: i64) -> Vec<i64> {
    let first = (lo - offset).div_euclid(pitch) + if (lo - offset).rem_euclid(pitch) == 0 { 0 } else { 1 };
    let mut out = Vec::new();
    let mut k = first;
    while offset + k * pitch <= hi {
        out.push(offset + k * pitch);
        k += 1;
    }
    out
}

pub struct LatticeCount {
    pub points: usize,
    // the crossing that came nearest, with the via area left outside the pin
    pub nearest: Option<((i64, i64), i128)>,
}

// crossings inside the outline where the via's shape lies wholly on the pin
pub fn lattice_count(pin: &[Rect], via: &Rect, columns: &[i64], rows: &[i64]) -> LatticeCount {
    let bounds = match Rect::bounding(pin) {
        Some(b) => b,
        None => return LatticeCount { points: 0, nearest: None },
    };
    let reach = Rect::new(bounds.x1 - via.x2, bounds.y1 - via.y2, bounds.x2 - via.x1, bounds.y2 - via.y1);
    let mut points = 0;
    let mut nearest: Option<((i64, i64), i128)> = None;
    for &x in columns.iter().filter(|&&x| reach.x1 <= x && x <= reach.x2) {
        for &y in rows.iter().filter(|&&y| reach.y1 <= y && y <= reach.y2) {
            let shape = Rect::centred(x, y, via);
            let outside = area(&uncovered(&shape, pin));
            if outside == 0 {
                points += 1;
            }
            if nearest.map(|(_, best)| outside < best).unwrap_or(true) {
                nearest = Some(((x, y), outside));
            }
        }
    }
    LatticeCount { points, nearest }
}

impl Check for Grid {
    fn name(&self) -> &'static str {
        NAME
    }

    fn run(&self, cell: &Cell, ctx: &Context) -> Outcome {
        let mut out = Outcome::default();
        let lef = &cell.lef;
        let site = &ctx.tech.sites[&ctx.spec.site];

        // site, origin and size
        match &lef.site {
            Some(s) if *s == ctx.spec.site => {}
            Some(s) => out.find(cell, NAME, "site", (0, 0), format!("SITE is {}, the row's site is {}", s, ctx.spec.site)),
            None => out.find(cell, NAME, "site", (0, 0), format!("the LEF gives no SITE; the row's site is {}", ctx.spec.site)),
        }
        if lef.origin != (0, 0) {
            out.find(cell, NAME, "origin", lef.origin, format!("ORIGIN is ({}, {}), not (0, 0)", um(lef.origin.0), um(lef.origin.1)));
        }
        let (width, height) = match lef.size {
            Some(s) => s,
            None => {
                out.find(cell, NAME, "size", (0, 0), "the LEF gives no SIZE");
                return out;
            }
        };
        if height != ctx.spec.height {
            out.find(cell, NAME, "height", (0, height), format!("height {} um, the row is {} um", um(height), um(ctx.spec.height)));
        }
        if width <= 0 || width % site.width != 0 {
            out.find(
                cell,
                NAME,
                "width_sites",
                (width, 0),
                format!(
                    "width {} um is not a whole number of {} um sites ({:.4} sites)",
                    um(width),
                    um(site.width),
                    width as f64 / site.width as f64
                ),
            );
        } else {
            out.figures.insert("sites".to_string(), (width / site.width) as f64);
        }

        // manufacturing grid, LEF then GDS by layer
        let grid = ctx.tech.grid;
        let off = |p: &(i64, i64)| p.0 % grid != 0 || p.1 % grid != 0;
        let lef_off: Vec<&(i64, i64)> = lef.points.iter().filter(|p| off(p)).collect();
        if let Some(first) = lef_off.first() {
            out.find(
                cell,
                NAME,
                "off_grid",
                **first,
                format!("{} LEF coordinates lie off the {} um grid, first ({}, {})", lef_off.len(), um(grid), um(first.0), um(first.1)),
            );
        }
        match &cell.gds {
            None => out.find(cell, NAME, "no_layout", (0, 0), "no GDS structure of this name, so its vertices are not judged"),
            Some(gds) => {
                for (what, x, y) in &gds.problems {
                    out.find(cell, NAME, "not_read", (*x, *y), format!("{}, so its vertices are not judged", what));
                }
                let mut by_layer: BTreeMap<(i16, i16), Vec<(i64, i64)>> = BTreeMap::new();
                for s in &gds.shapes {
                    for v in s.vertices.iter().filter(|v| off(v)) {
                        by_layer.entry(s.layer).or_default().push(*v);
                    }
                }
                for (layer, list) in by_layer {
                    let first = list[0];
                    out.find(
                        cell,
                        NAME,
                        "off_grid",
                        first,
                        format!(
                            "{} GDS vertices on {}/{} lie off the {} um grid, first ({}, {})",
                            list.len(), layer.0, layer.1, um(grid), um(first.0), um(first.1)
                        ),
                    );
                }
            }
        }

        // pins on the lattice, on each pin's own layer
        let (column_pitch, column_offset) = ctx.tech.tracks(&ctx.spec.lattice.columns).expect("checked at start");
        let (row_pitch, row_offset) = ctx.tech.tracks(&ctx.spec.lattice.rows).expect("checked at start");
        let columns = positions(column_pitch, column_offset, 0, width);
        let rows = positions(row_pitch, row_offset, 0, height);
        for pin in lef.pins.iter().filter(|p| !p.supply) {
            let own = pin
                .shapes
                .iter()
                .filter(|(l, _)| ctx.tech.is_routing(l))
                .max_by_key(|(l, _)| ctx.tech.layer_index(l))
                .map(|(l, _)| l.clone());
            let own = match own {
                Some(l) => l,
                None => {
                    let all: Vec<Rect> = pin.shapes.iter().map(|(_, r)| *r).collect();
                    let at = Rect::bounding(&all).map(|b| b.centre()).or(lef.centre()).unwrap_or((0, 0));
                    let taken = if pin.use_given { "" } else { " (the LEF gives it no USE, so it is taken as a signal pin)" };
                    out.find(cell, NAME, "pin_layer", at, format!("pin {} has no shape on a routing layer{}", pin.name, taken));
                    continue;
                }
            };
            let shapes = pin.on(&own);
            let centre = Rect::bounding(&shapes).map(|b| b.centre()).unwrap_or((0, 0));
            let via_name = match ctx.spec.lattice.pin_vias.get(&own) {
                Some(v) => v,
                None => {
                    out.find(cell, NAME, "pin_layer", centre, format!("pin {} is on {}, for which the specification names no via", pin.name, own));
                    continue;
                }
            };
            let via = ctx.tech.via_shape(via_name, &own).expect("checked at start");
            let count = lattice_count(&shapes, &via, &columns, &rows);
            out.figures.insert(format!("{}.lattice_points", pin.name), count.points as f64);
            if (count.points as u32) < ctx.spec.lattice.min_points {
                let (at, detail) = match count.nearest {
                    Some((p, outside)) => (
                        p,
                        format!(
                            "; the nearest crossing ({}, {}) leaves {} um2 of it off the pin",
                            um(p.0), um(p.1), um2(outside)
                        ),
                    ),
                    None => (centre, String::new()),
                };
                out.find(
                    cell,
                    NAME,
                    "pin_off_lattice",
                    at,
                    format!(
                        "pin {} holds {} lattice crossings on {} where {}'s {} part fits (at least {}){}",
                        pin.name, count.points, own, via_name, own, ctx.spec.lattice.min_points, detail
                    ),
                );
            }
        }
        out
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    // L1M1_PR's li1 part and M1M2_PR's met1 part, in 0.0001 um
    fn li1_via() -> Rect {
        Rect::new(-850, -850, 850, 850)
    }

    fn met1_via() -> Rect {
        Rect::new(-1600, -1300, 1600, 1300)
    }

    fn lattice() -> (Vec<i64>, Vec<i64>) {
        (positions(4600, 2300, 0, 124_200), positions(3400, 1700, 0, 27_200))
    }

    #[test]
    fn positions_start_on_the_first_track() {
        assert_eq!(positions(4600, 2300, 0, 13_800), vec![2300, 6900, 11_500]);
        assert_eq!(positions(3400, 1700, 0, 27_200).len(), 8);
        assert_eq!(positions(3400, 1700, 1700, 1700), vec![1700]);
    }

    #[test]
    fn a_column_pin_holds_its_crossing_and_loses_it_one_grid_unit_off() {
        let (c, r) = lattice();
        let on = [Rect::new(6050, 4000, 7750, 6200)];
        assert_eq!(lattice_count(&on, &li1_via(), &c, &r).points, 1);
        let moved = [Rect::new(6100, 4000, 7800, 6200)];
        let count = lattice_count(&moved, &li1_via(), &c, &r);
        assert_eq!(count.points, 0);
        assert_eq!(count.nearest, Some(((6900, 5100), 50 * 1700)));
    }

    #[test]
    fn a_met1_pin_off_its_row_by_one_grid_unit_fails() {
        let (c, r) = lattice();
        // FA_X1's A block, 0.32 x 0.26 um centred on (1.61, 0.85)
        let block = [Rect::new(14_500, 7200, 17_700, 9800)];
        assert_eq!(lattice_count(&block, &met1_via(), &c, &r).points, 1);
        let up = [Rect::new(14_500, 7250, 17_700, 9850)];
        assert_eq!(lattice_count(&up, &met1_via(), &c, &r).points, 0);
        // a taller strap still holds the row after the same move
        let strap = [Rect::new(14_500, 7000, 17_700, 10_000)];
        let strap_up = [Rect::new(14_500, 7050, 17_700, 10_050)];
        assert_eq!(lattice_count(&strap, &met1_via(), &c, &r).points, 1);
        assert_eq!(lattice_count(&strap_up, &met1_via(), &c, &r).points, 1);
    }

    #[test]
    fn a_pin_of_two_rectangles_counts_the_crossing_that_spans_both() {
        let (c, r) = lattice();
        let halves = [Rect::new(6050, 4000, 6900, 6200), Rect::new(6900, 4000, 7750, 6200)];
        assert_eq!(lattice_count(&halves, &li1_via(), &c, &r).points, 1);
    }

    #[test]
    fn the_nearest_crossing_is_the_least_uncovered_in_either_order() {
        let (c, r) = lattice();
        // two pieces, one 0.005 um short of a crossing and one 0.065 um short
        let near = Rect::new(6100, 4000, 7750, 6200);
        let far = Rect::new(20_500, 4000, 22_100, 6200);
        for pin in [[near, far], [far, near]] {
            let count = lattice_count(&pin, &li1_via(), &c, &r);
            assert_eq!(count.points, 0);
            assert_eq!(count.nearest.unwrap().0, (6900, 5100));
        }
    }

    #[test]
    fn the_lattice_of_a_flipped_cell_is_the_mirrored_lattice() {
        for sites in 1..40 {
            let width = sites * 4600;
            let columns = positions(4600, 2300, 0, width);
            let mut mirrored: Vec<i64> = columns.iter().map(|x| width - x).collect();
            mirrored.sort_unstable();
            assert_eq!(columns, mirrored, "{} sites", sites);
        }
        let rows = positions(3400, 1700, 0, 27_200);
        let mut flipped: Vec<i64> = rows.iter().map(|y| 27_200 - y).collect();
        flipped.sort_unstable();
        assert_eq!(rows, flipped);
    }
}
