// ------------------------------------------------------------
// lefgds.rs: the LEF abstract against the GDS layout
// ------------------------------------------------------------
use crate::cell::{um, um2, Cell, Check, Context, Outcome};
use crate::geom::{area, uncovered, Rect};
use crate::nets::{self, Nets};
use std::collections::{BTreeMap, BTreeSet};

pub struct LefGds;

const NAME: &str = "lef";

impl Check for LefGds {
    fn name(&self) -> &'static str {
        NAME
    }

    fn run(&self, cell: &Cell, ctx: &Context) -> Outcome {
        let mut out = Outcome::default();
        let lef = &cell.lef;
        let gds = match &cell.gds {
            Some(g) => g,
            None => {
                out.find(cell, NAME, "no_layout", (0, 0), "no GDS structure of this name");
                return out;
            }
        };
        let nets = nets::build(gds, ctx);
        let conductors = nets::conductor_layers(ctx);
        let substrate = &ctx.spec.substrate;
        let wells = &nets.wells;

        // size against the outline marker
        let (ol, od) = ctx.spec.outline;
        let marker = gds.rects_on(&[ctx.spec.outline]);
        match (Rect::bounding(&marker), lef.size) {
            (None, _) => out.find(cell, NAME, "outline", (0, 0), format!("no outline marker on {}/{}", ol, od)),
            (Some(_), None) => out.find(cell, NAME, "outline", (0, 0), "the LEF gives no SIZE"),
            (Some(bounds), Some((w, h))) => {
                let expected = Rect::new(-lef.origin.0, -lef.origin.1, w - lef.origin.0, h - lef.origin.1);
                let filled = uncovered(&bounds, &marker).is_empty();
                if bounds != expected || !filled {
                    out.find_area(
                        cell,
                        NAME,
                        "outline",
                        &bounds,
                        format!(
                            "outline marker {}/{} spans {}{}, LEF SIZE {} BY {} spans {}",
                            ol, od, bounds.describe(), if filled { "" } else { " with gaps" }, um(w), um(h), expected.describe()
                        ),
                    );
                }
            }
        }

        // shapes the reader could not slice
        for (what, x, y) in &gds.problems {
            out.find(cell, NAME, "not_read", (*x, *y), format!("{}, so its layer is not judged", what));
        }

        // every pin with a port
        let centre = lef.centre().unwrap_or((0, 0));
        for pin in lef.pins.iter().filter(|p| p.shapes.is_empty()) {
            let role = if pin.supply { "supply" } else { "signal" };
            out.find(cell, NAME, "pin_without_port", centre, format!("{} pin {} has no PORT geometry", role, pin.name));
        }

        // every LEF pin shape on metal of its own net and layer
        let pin_names: BTreeSet<&str> = lef.pins.iter().map(|p| p.name.as_str()).collect();
        for pin in &lef.pins {
            let layers: BTreeSet<&str> = pin.shapes.iter().map(|(l, _)| l.as_str()).collect();
            for layer in layers {
                if !conductors.iter().any(|c| c == layer) {
                    let at = pin.on(layer).first().map(|r| r.centre()).unwrap_or(centre);
                    out.find(cell, NAME, "pin_layer", at, format!("pin {} has shapes on {}, which is not a conductor layer of the map", pin.name, layer));
                    continue;
                }
                if layer == substrate.as_str() {
                    self.substrate_pin(cell, &nets, wells, pin, layer, &mut out);
                    continue;
                }
                let own = nets.named(layer, &pin.name);
                for rect in pin.on(layer) {
                    let off = uncovered(&rect, &own);
                    if off.is_empty() {
                        continue;
                    }
                    let first = off[0];
                    let other: BTreeSet<String> = nets
                        .layers
                        .get(layer)
                        .map(|l| {
                            l.rects
                                .iter()
                                .zip(&l.nets)
                                .filter(|(r, _)| r.overlaps(&first))
                                .flat_map(|(_, n)| nets.names_of(*n))
                                .filter(|n| *n != pin.name)
                                .collect()
                        })
                        .unwrap_or_default();
                    let detail = if own.is_empty() {
                        format!("no {} metal is labelled {}", layer, pin.name)
                    } else if !other.is_empty() {
                        format!("{} um2 of it lies on net {}", um2(area(&off)), other.into_iter().collect::<Vec<_>>().join(", "))
                    } else {
                        format!("{} um2 of it leaves the GDS shape", um2(area(&off)))
                    };
                    out.find_area(
                        cell,
                        NAME,
                        "pin_off_shape",
                        &first,
                        format!("pin {} rectangle {} on {}: {}", pin.name, rect.describe(), layer, detail),
                    );
                }
            }
        }

        // every label a LEF pin, and every label on its layer's metal
        let mut reported: BTreeSet<(String, String)> = BTreeSet::new();
        for label in &nets.labels {
            if !pin_names.contains(label.name.as_str()) && reported.insert((label.name.clone(), label.layer.clone())) {
                out.find(cell, NAME, "label_without_pin", (label.x, label.y), format!("label {} on {} has no LEF pin", label.name, label.layer));
            }
        }
        for label in &nets.floating {
            out.find(cell, NAME, "floating_label", (label.x, label.y), format!("label {} touches no {} shape", label.name, label.layer));
        }

        // one net, one name
        for (net, names) in &nets.names {
            if names.len() > 1 {
                let at = nets
                    .layers
                    .values()
                    .flat_map(|l| l.rects.iter().zip(&l.nets))
                    .find(|(_, n)| *n == net)
                    .map(|(r, _)| r.centre())
                    .unwrap_or((0, 0));
                out.find(cell, NAME, "joined_nets", at, format!("one net carries the labels {}", names.iter().cloned().collect::<Vec<_>>().join(", ")));
            }
        }

        // a pin's own metal under its shapes or an OBS, because a router
        // keeps its spacing only to the LEF's shapes
        let side = ctx.spec.bare_metal + 1;
        for layer in conductors.iter().filter(|l| ctx.tech.is_routing(l)) {
            let obs = lef.obs_on(layer);
            for pin in lef.pins.iter().filter(|p| !p.shapes.is_empty()) {
                let own = nets.named(layer, &pin.name);
                let mut cover: Vec<Rect> = pin.on(layer);
                cover.extend(obs.iter().copied());
                let mut bare = Vec::new();
                for r in &own {
                    let pieces = uncovered(r, &cover);
                    cover.push(*r);
                    bare.extend(pieces);
                }
                if let Some(square) = crate::geom::square_inside(&bare, side) {
                    let piece = bare.iter().copied().find(|b| b.overlaps(&square)).unwrap_or(square);
                    out.find_area(
                        cell,
                        NAME,
                        "pin_metal_bare",
                        &piece,
                        format!(
                            "{} um2 of pin {}'s {} metal lies outside its LEF shapes and every OBS, and it is wider than {} um at ({}, {})",
                            um2(area(&bare)), pin.name, layer, um(ctx.spec.bare_metal), um(square.x1), um(square.y1)
                        ),
                    );
                }
            }
        }

        // every other metal shape under an OBS
        for layer in conductors.iter().filter(|l| ctx.tech.is_routing(l)) {
            let obs = lef.obs_on(layer);
            let data = match nets.layers.get(layer) {
                Some(d) => d,
                None => continue,
            };
            let mut by_net: BTreeMap<usize, Vec<Rect>> = BTreeMap::new();
            for (r, n) in data.rects.iter().zip(&data.nets) {
                let names = nets.names_of(*n);
                if names.iter().any(|s| pin_names.contains(s.as_str())) {
                    continue;
                }
                by_net.entry(*n).or_default().extend(uncovered(r, &obs));
            }
            for (_, pieces) in by_net.into_iter().filter(|(_, p)| !p.is_empty()) {
                out.find_area(
                    cell,
                    NAME,
                    "metal_not_covered",
                    &pieces[0],
                    format!("{} um2 of {} metal on no LEF pin lies outside every OBS", um2(area(&pieces)), layer),
                );
            }
        }
        out
    }
}

impl LefGds {
    // the substrate is everywhere outside the wells, so a body pin on it
    // must stay out of the wells and the substrate must carry its label
    fn substrate_pin(&self, cell: &Cell, nets: &Nets, wells: &[Rect], pin: &crate::lef::Pin, layer: &str, out: &mut Outcome) {
        let own = nets.named(layer, &pin.name);
        for rect in pin.on(layer) {
            let off = uncovered(&rect, &own);
            let into: Vec<Rect> = off.iter().flat_map(|p| wells.iter().filter_map(move |w| p.intersection(w))).collect();
            if let Some(first) = into.first() {
                out.find_area(
                    cell,
                    NAME,
                    "pin_off_shape",
                    first,
                    format!("pin {} rectangle {} on {} reaches into the n-well", pin.name, rect.describe(), layer),
                );
            }
        }
        if !nets.names_of(nets.substrate).contains(&pin.name) {
            let at = pin.on(layer).first().map(|r| r.centre()).unwrap_or((0, 0));
            out.find(cell, NAME, "pin_off_shape", at, format!("nothing names the substrate {}: no {} label outside the wells and no tap tied to a {} net", pin.name, layer, pin.name));
        }
    }
}
