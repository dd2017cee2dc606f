// ------------------------------------------------------------
// nets.rs: conductor shapes of a cell, joined into named nets
// ------------------------------------------------------------
use crate::cell::Context;
use crate::gds::GdsCell;
use crate::geom::{DisjointSets, Rect};
use crate::layermap::GdsLayer;
use crate::techlef::LayerType;
use std::collections::{BTreeMap, BTreeSet};

#[derive(Debug, Clone)]
pub struct Label {
    pub layer: String,
    pub name: String,
    pub x: i64,
    pub y: i64,
}

#[derive(Debug, Clone, Default)]
pub struct LayerNets {
    pub rects: Vec<Rect>,
    pub nets: Vec<usize>,
}

#[derive(Debug, Clone, Default)]
pub struct Nets {
    pub layers: BTreeMap<String, LayerNets>,
    pub names: BTreeMap<usize, BTreeSet<String>>,
    pub labels: Vec<Label>,
    // labels that touch no shape of their layer
    pub floating: Vec<Label>,
    pub substrate: usize,
    // the n-well and any other drawn well, the substrate aside
    pub wells: Vec<Rect>,
}

pub const POLY: &str = "poly";
pub const TAP: &str = "tap";

impl Nets {
    // a layer's shapes on nets that carry the name
    pub fn named(&self, layer: &str, name: &str) -> Vec<Rect> {
        let l = match self.layers.get(layer) {
            Some(l) => l,
            None => return Vec::new(),
        };
        l.rects
            .iter()
            .zip(&l.nets)
            .filter(|(_, n)| self.names.get(n).map(|s| s.contains(name)).unwrap_or(false))
            .map(|(r, _)| *r)
            .collect()
    }

    pub fn names_of(&self, net: usize) -> BTreeSet<String> {
        self.names.get(&net).cloned().unwrap_or_default()
    }
}

// conductor layers in the technology's order: routing layers and wells
pub fn conductor_layers(ctx: &Context) -> Vec<String> {
    ctx.tech
        .layers
        .iter()
        .filter(|l| match l.kind {
            LayerType::Routing => ctx.map.knows(&l.name),
            LayerType::Masterslice => l.well.is_some() && ctx.map.knows(&l.name),
            _ => false,
        })
        .map(|l| l.name.clone())
        .collect()
}

pub fn gds_layers(ctx: &Context, layer: &str) -> Vec<GdsLayer> {
    let mut set: BTreeSet<GdsLayer> = ctx.map.conductor(layer);
    if let Some(extra) = ctx.spec.well_drawing.get(layer) {
        set.extend(extra.iter().copied());
    }
    set.into_iter().collect()
}

pub fn label_layers(ctx: &Context, layer: &str) -> Vec<GdsLayer> {
    let mut set: BTreeSet<GdsLayer> = ctx.map.label_layers(layer);
    if let Some(extra) = ctx.spec.well_labels.get(layer) {
        set.extend(extra.iter().copied());
    }
    set.into_iter().collect()
}

pub fn build(cell: &GdsCell, ctx: &Context) -> Nets {
    let local = &ctx.spec.nets;
    let names = conductor_layers(ctx);
    let mut all: Vec<Rect> = Vec::new();
    let mut ranges: BTreeMap<String, (usize, usize)> = BTreeMap::new();
    let mut add = |name: &str, rects: Vec<Rect>, all: &mut Vec<Rect>| {
        let start = all.len();
        all.extend(rects);
        ranges.insert(name.to_string(), (start, all.len()));
    };
    for name in &names {
        add(name, cell.rects_on(&gds_layers(ctx, name)), &mut all);
    }
    // poly under the resistor marker is a resistor body and joins nothing
    let markers = cell.rects_on(&local.poly_resistor);
    let poly: Vec<Rect> = cell.rects_on(&local.poly).iter().flat_map(|r| crate::geom::uncovered(r, &markers)).collect();
    add(POLY, poly, &mut all);
    add(TAP, cell.rects_on(&local.tap), &mut all);

    // the substrate is one node, after every shape
    let substrate_node = all.len();
    let mut sets = DisjointSets::new(all.len() + 1);

    // shapes of one layer that share area or an edge
    for (start, end) in ranges.values() {
        let local_groups = crate::geom::components(&all[*start..*end]);
        for (i, root) in local_groups.iter().enumerate() {
            sets.join(start + i, start + root);
        }
    }
    let join_all = |sets: &mut DisjointSets, cut: &Rect, sides: &[&str], all: &[Rect]| {
        let mut touched = Vec::new();
        for side in sides {
            if let Some((s, e)) = ranges.get(*side) {
                touched.extend((*s..*e).filter(|&i| all[i].overlaps(cut)));
            }
        }
        for w in touched.windows(2) {
            sets.join(w[0], w[1]);
        }
    };

    // metal cuts join the routing layers next to them
    let order: Vec<&crate::techlef::Layer> = ctx.tech.layers.iter().collect();
    for (k, layer) in order.iter().enumerate() {
        if layer.kind != LayerType::Cut {
            continue;
        }
        let below = order[..k].iter().rev().find(|l| l.kind != LayerType::Cut).map(|l| l.name.clone());
        let above = order[k + 1..].iter().find(|l| l.kind != LayerType::Cut).map(|l| l.name.clone());
        let (below, above) = match (below, above) {
            (Some(b), Some(a)) if ctx.tech.is_routing(&b) && ctx.tech.is_routing(&a) => (b, a),
            _ => continue,
        };
        let cut_layers: Vec<GdsLayer> = ctx
            .map
            .shapes
            .get(&(layer.name.clone(), "VIA".to_string()))
            .map(|s| s.iter().copied().collect())
            .unwrap_or_default();
        for cut in cell.rects_on(&cut_layers) {
            join_all(&mut sets, &cut, &[&below, &above], &all);
        }
    }

    // licon joins li1 to poly and taps; diffusion is not a conductor here
    for cut in cell.rects_on(&local.licon) {
        join_all(&mut sets, &cut, &[local.local.as_str(), POLY, TAP], &all);
    }

    // a tap joins the well it lies in, or else the substrate
    let wells: Vec<usize> = names
        .iter()
        .filter(|n| **n != ctx.spec.substrate && ctx.tech.layer(n).map(|l| l.kind == LayerType::Masterslice).unwrap_or(false))
        .flat_map(|n| {
            let (s, e) = ranges[n];
            s..e
        })
        .collect();
    let in_well = |x: i64, y: i64, all: &[Rect]| wells.iter().any(|&i| all[i].contains_point(x, y));
    if let Some((s, e)) = ranges.get(TAP) {
        for t in *s..*e {
            let hits: Vec<usize> = wells.iter().copied().filter(|&i| all[i].overlaps(&all[t])).collect();
            if hits.is_empty() {
                sets.join(t, substrate_node);
            }
            for i in hits {
                sets.join(t, i);
            }
        }
    }
    if let Some((s, e)) = ranges.get(&ctx.spec.substrate) {
        for i in *s..*e {
            let (x, y) = all[i].centre();
            if !in_well(x, y, &all) {
                sets.join(i, substrate_node);
            }
        }
    }

    // labels name the net under them; a substrate label names the substrate
    let mut nets = Nets::default();
    let mut named: BTreeMap<usize, BTreeSet<String>> = BTreeMap::new();
    for name in &names {
        let (s, e) = ranges[name];
        let layers = label_layers(ctx, name);
        for t in cell.texts.iter().filter(|t| layers.contains(&t.layer)) {
            let label = Label { layer: name.clone(), name: t.name.clone(), x: t.x, y: t.y };
            let mut hits: Vec<usize> = (s..e).filter(|&i| all[i].contains_point(t.x, t.y)).collect();
            if *name == ctx.spec.substrate && !in_well(t.x, t.y, &all) {
                hits.push(substrate_node);
            }
            if hits.is_empty() {
                nets.floating.push(label.clone());
            }
            for i in hits {
                let root = sets.find(i);
                named.entry(root).or_default().insert(t.name.clone());
            }
            nets.labels.push(label);
        }
    }
    for (name, (s, e)) in &ranges {
        let rects = all[*s..*e].to_vec();
        let ids = (*s..*e).map(|i| sets.find(i)).collect();
        nets.layers.insert(name.clone(), LayerNets { rects, nets: ids });
    }
    nets.wells = wells.iter().map(|&i| all[i]).collect();
    nets.substrate = sets.find(substrate_node);
    nets.names = named;
    nets
}
