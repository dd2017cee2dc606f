// ------------------------------------------------------------
// write.rs: NLDM Liberty text of one corner
// ------------------------------------------------------------
use super::description::{Corner, Sense};
use std::fmt::Write;

pub struct Timing {
    pub pin: String,
    pub sense: Sense,
    // [slew][load], ns
    pub cell_rise: Vec<Vec<f64>>,
    pub cell_fall: Vec<Vec<f64>>,
    pub rise_transition: Vec<Vec<f64>>,
    pub fall_transition: Vec<Vec<f64>>,
}

pub struct Power {
    pub pin: String,
    // [slew][load] at the energy points, pJ
    pub rise: Vec<Vec<f64>>,
    pub fall: Vec<Vec<f64>>,
}

pub struct OutputPin {
    pub name: String,
    pub function: String,
    pub timings: Vec<Timing>,
    pub powers: Vec<Power>,
}

pub struct InputPin {
    pub name: String,
    // pF
    pub rise: f64,
    pub fall: f64,
}

pub struct CellView {
    pub name: String,
    // um2, from the LEF where one was given
    pub area: Option<f64>,
    // (when, nW) for every input state
    pub leakage: Vec<(String, f64)>,
    pub inputs: Vec<InputPin>,
    pub outputs: Vec<OutputPin>,
}

fn list(values: &[f64]) -> String {
    values.iter().map(|v| format!("{}", v)).collect::<Vec<_>>().join(", ")
}

fn table(out: &mut String, kind: &str, template: &str, index: (&[f64], &[f64]), values: &[Vec<f64>], digits: usize) {
    let pad = " ".repeat(16);
    writeln!(out, "{}{} (\"{}\") {{", pad, kind, template).unwrap();
    writeln!(out, "{}    index_1 (\"{}\");", pad, list(index.0)).unwrap();
    writeln!(out, "{}    index_2 (\"{}\");", pad, list(index.1)).unwrap();
    let rows: Vec<String> = values
        .iter()
        .map(|row| format!("\"{}\"", row.iter().map(|v| format!("{:.*}", digits, v)).collect::<Vec<_>>().join(", ")))
        .collect();
    writeln!(out, "{}    values ({});", pad, rows.join(&format!(", \\\n{}            ", pad))).unwrap();
    writeln!(out, "{}}}", pad).unwrap();
}

// The straight ramp of every run as the library's default driver: the time
// (ns) at which it crosses 0, 50% and 100% for each input slew
fn driver(out: &mut String, corner: &Corner) {
    let n1 = corner.slews.len();
    writeln!(out, "    lu_table_template (\"driver_ramp\") {{").unwrap();
    writeln!(out, "        variable_1 : \"input_net_transition\";").unwrap();
    writeln!(out, "        variable_2 : \"normalized_voltage\";").unwrap();
    writeln!(out, "        index_1 (\"{}\");", (1..=n1).map(|i| i.to_string()).collect::<Vec<_>>().join(", ")).unwrap();
    writeln!(out, "        index_2 (\"1, 2, 3\");").unwrap();
    writeln!(out, "    }}").unwrap();
    let rows: Vec<String> = corner
        .slews
        .iter()
        .map(|s| {
            let full = s / super::deck::SLEW_SHARE;
            format!("\"0, {:.7}, {:.7}\"", full / 2.0, full)
        })
        .collect();
    writeln!(out, "    normalized_driver_waveform (\"driver_ramp\") {{").unwrap();
    writeln!(out, "        index_1 (\"{}\");", list(&corner.slews)).unwrap();
    writeln!(out, "        index_2 (\"0, 0.5, 1\");").unwrap();
    writeln!(out, "        values ({});", rows.join(", \\\n                ")).unwrap();
    writeln!(out, "    }}").unwrap();
}

// `energy` holds the slew and load index positions of the energy tables
pub fn liberty(library: &str, source: &str, corner: &Corner, energy_points: (&[usize], &[usize]), cells: &[CellView]) -> String {
    let mut out = String::new();
    let name = format!("{}__{}", library, corner.name);
    let n1 = corner.slews.len();
    let n2 = corner.loads.len();
    let delay = format!("delay_{}x{}", n1, n2);
    let energy = format!("energy_{}x{}", energy_points.0.len(), energy_points.1.len());
    let energy_slews: Vec<f64> = energy_points.0.iter().map(|&i| corner.slews[i]).collect();
    let energy_loads: Vec<f64> = energy_points.1.iter().map(|&j| corner.loads[j]).collect();
    let ones = |n: usize| (1..=n).map(|i| i.to_string()).collect::<Vec<_>>().join(", ");
    let slowest_slew = corner.slews[n1 - 1];
    let largest_load = corner.loads[n2 - 1];

    // header
    writeln!(out, "/* {}.lib: written by aplint characterise from {} */", name, source).unwrap();
    writeln!(out, "library (\"{}\") {{", name).unwrap();
    for (key, value) in [
        ("delay_model", "\"table_lookup\""),
        ("time_unit", "\"1ns\""),
        ("voltage_unit", "\"1V\""),
        ("current_unit", "\"1mA\""),
        ("leakage_power_unit", "\"1nW\""),
        ("pulling_resistance_unit", "\"1kohm\""),
    ] {
        writeln!(out, "    {} : {};", key, value).unwrap();
    }
    writeln!(out, "    capacitive_load_unit (1, \"pf\");").unwrap();
    writeln!(out, "    nom_process : 1;").unwrap();
    writeln!(out, "    nom_temperature : {};", corner.temp).unwrap();
    writeln!(out, "    nom_voltage : {};", corner.vdd).unwrap();
    writeln!(out, "    operating_conditions (\"{}\") {{", corner.name).unwrap();
    writeln!(out, "        process : 1;").unwrap();
    writeln!(out, "        temperature : {};", corner.temp).unwrap();
    writeln!(out, "        voltage : {};", corner.vdd).unwrap();
    writeln!(out, "    }}").unwrap();
    writeln!(out, "    default_operating_conditions : \"{}\";", corner.name).unwrap();
    for (supply, volts) in [("VPWR", corner.vdd), ("VGND", 0.0), ("VPB", corner.vdd), ("VNB", 0.0)] {
        writeln!(out, "    voltage_map (\"{}\", {});", supply, volts).unwrap();
    }

    // thresholds and driver of Section 5: delay at 50%, slew 20% to 80%
    for edge in ["rise", "fall"] {
        writeln!(out, "    input_threshold_pct_{} : 50;", edge).unwrap();
        writeln!(out, "    output_threshold_pct_{} : 50;", edge).unwrap();
        writeln!(out, "    slew_lower_threshold_pct_{} : 20;", edge).unwrap();
        writeln!(out, "    slew_upper_threshold_pct_{} : 80;", edge).unwrap();
    }
    writeln!(out, "    slew_derate_from_library : 1;").unwrap();
    writeln!(out, "    default_max_transition : {};", slowest_slew).unwrap();
    driver(&mut out, corner);
    writeln!(out, "    lu_table_template (\"{}\") {{", delay).unwrap();
    writeln!(out, "        variable_1 : \"input_net_transition\";").unwrap();
    writeln!(out, "        variable_2 : \"total_output_net_capacitance\";").unwrap();
    writeln!(out, "        index_1 (\"{}\");", ones(n1)).unwrap();
    writeln!(out, "        index_2 (\"{}\");", ones(n2)).unwrap();
    writeln!(out, "    }}").unwrap();
    writeln!(out, "    power_lut_template (\"{}\") {{", energy).unwrap();
    writeln!(out, "        variable_1 : \"input_transition_time\";").unwrap();
    writeln!(out, "        variable_2 : \"total_output_net_capacitance\";").unwrap();
    writeln!(out, "        index_1 (\"{}\");", ones(energy_slews.len())).unwrap();
    writeln!(out, "        index_2 (\"{}\");", ones(energy_loads.len())).unwrap();
    writeln!(out, "    }}").unwrap();

    for cell in cells {
        writeln!(out).unwrap();
        writeln!(out, "    cell (\"{}\") {{", cell.name).unwrap();
        if let Some(area) = cell.area {
            writeln!(out, "        area : {:.4};", area).unwrap();
        }
        let total: f64 = cell.leakage.iter().map(|(_, v)| v).sum::<f64>() / cell.leakage.len() as f64;
        writeln!(out, "        cell_leakage_power : {:.6};", total).unwrap();
        for (when, value) in &cell.leakage {
            writeln!(out, "        leakage_power () {{").unwrap();
            writeln!(out, "            value : {:.6};", value).unwrap();
            writeln!(out, "            when : \"{}\";", when).unwrap();
            writeln!(out, "        }}").unwrap();
        }

        // supplies and bodies as the kit names them
        for (pin, kind, bias) in [
            ("VGND", "primary_ground", Some("VNB")),
            ("VNB", "pwell", None),
            ("VPB", "nwell", None),
            ("VPWR", "primary_power", Some("VPB")),
        ] {
            writeln!(out, "        pg_pin (\"{}\") {{", pin).unwrap();
            writeln!(out, "            pg_type : \"{}\";", kind).unwrap();
            match bias {
                Some(b) => writeln!(out, "            related_bias_pin : \"{}\";", b).unwrap(),
                None => writeln!(out, "            physical_connection : \"device_layer\";").unwrap(),
            }
            writeln!(out, "            voltage_name : \"{}\";", pin).unwrap();
            writeln!(out, "        }}").unwrap();
        }

        for pin in &cell.inputs {
            writeln!(out, "        pin (\"{}\") {{", pin.name).unwrap();
            writeln!(out, "            direction : \"input\";").unwrap();
            writeln!(out, "            capacitance : {:.6};", (pin.rise + pin.fall) / 2.0).unwrap();
            writeln!(out, "            rise_capacitance : {:.6};", pin.rise).unwrap();
            writeln!(out, "            fall_capacitance : {:.6};", pin.fall).unwrap();
            writeln!(out, "            max_transition : {};", slowest_slew).unwrap();
            writeln!(out, "            related_ground_pin : \"VGND\";").unwrap();
            writeln!(out, "            related_power_pin : \"VPWR\";").unwrap();
            writeln!(out, "        }}").unwrap();
        }

        for pin in &cell.outputs {
            writeln!(out, "        pin (\"{}\") {{", pin.name).unwrap();
            writeln!(out, "            direction : \"output\";").unwrap();
            writeln!(out, "            function : \"{}\";", pin.function).unwrap();
            writeln!(out, "            max_capacitance : {};", largest_load).unwrap();
            writeln!(out, "            related_ground_pin : \"VGND\";").unwrap();
            writeln!(out, "            related_power_pin : \"VPWR\";").unwrap();
            for t in &pin.timings {
                writeln!(out, "            timing () {{").unwrap();
                writeln!(out, "                related_pin : \"{}\";", t.pin).unwrap();
                writeln!(out, "                timing_sense : \"{}\";", t.sense.liberty()).unwrap();
                writeln!(out, "                timing_type : \"combinational\";").unwrap();
                let index = (corner.slews.as_slice(), corner.loads.as_slice());
                table(&mut out, "cell_rise", &delay, index, &t.cell_rise, 5);
                table(&mut out, "cell_fall", &delay, index, &t.cell_fall, 5);
                table(&mut out, "rise_transition", &delay, index, &t.rise_transition, 5);
                table(&mut out, "fall_transition", &delay, index, &t.fall_transition, 5);
                writeln!(out, "            }}").unwrap();
            }
            for p in &pin.powers {
                writeln!(out, "            internal_power () {{").unwrap();
                writeln!(out, "                related_pin : \"{}\";", p.pin).unwrap();
                let index = (energy_slews.as_slice(), energy_loads.as_slice());
                table(&mut out, "rise_power", &energy, index, &p.rise, 6);
                table(&mut out, "fall_power", &energy, index, &p.fall, 6);
                writeln!(out, "            }}").unwrap();
            }
            writeln!(out, "        }}").unwrap();
        }
        writeln!(out, "    }}").unwrap();
    }
    writeln!(out, "}}").unwrap();
    out
}

// the Liberty `when` of an input state
pub fn when(inputs: &[String], state: u32) -> String {
    inputs
        .iter()
        .enumerate()
        .map(|(i, p)| if state >> i & 1 == 1 { p.clone() } else { format!("!{}", p) })
        .collect::<Vec<_>>()
        .join("&")
}

#[cfg(test)]
mod tests {
    use super::*;

    fn corner() -> Corner {
        Corner { name: "tt".into(), process: "tt".into(), vdd: 1.8, temp: 25.0, slews: vec![0.01, 0.1], loads: vec![0.001, 0.002, 0.004] }
    }

    #[test]
    fn tables_run_slew_down_the_rows_and_load_along_them() {
        // values[i][j] is at slew i and load j, so each row has one value a load
        let values = vec![vec![1.0, 2.0, 3.0], vec![4.0, 5.0, 6.0]];
        let mut out = String::new();
        let c = corner();
        table(&mut out, "cell_rise", "delay_2x3", (&c.slews, &c.loads), &values, 1);
        let lines: Vec<&str> = out.lines().map(|l| l.trim()).collect();
        assert_eq!(lines[1], "index_1 (\"0.01, 0.1\");");
        assert_eq!(lines[2], "index_2 (\"0.001, 0.002, 0.004\");");
        assert_eq!(lines[3], "values (\"1.0, 2.0, 3.0\", \\");
        assert_eq!(lines[4], "\"4.0, 5.0, 6.0\");");
    }

    #[test]
    fn the_driver_is_the_runs_straight_ramp() {
        // 0.01 ns from 20% to 80% is 0.016667 ns from 0 to 100%
        let mut out = String::new();
        driver(&mut out, &corner());
        assert!(out.contains("values (\"0, 0.0083333, 0.0166667\", \\\n                \"0, 0.0833333, 0.1666667\");"), "{}", out);
        assert!(out.contains("index_1 (\"0.01, 0.1\");"));
    }

    fn inverter(area: Option<f64>) -> CellView {
        let inputs = vec![InputPin { name: "A".into(), rise: 0.002, fall: 0.002 }];
        CellView { name: "INV".into(), area, leakage: vec![("!A".into(), 1.0)], inputs, outputs: Vec::new() }
    }

    #[test]
    fn the_area_is_written_only_where_it_is_known() {
        let c = corner();
        let with = liberty("sample", "library.toml", &c, (&[0, 1], &[0, 1, 2]), &[inverter(Some(1.2512))]);
        let without = liberty("sample", "library.toml", &c, (&[0, 1], &[0, 1, 2]), &[inverter(None)]);
        assert!(with.contains("    cell (\"INV\") {\n        area : 1.2512;\n        cell_leakage_power : 1.000000;\n"), "{}", with);
        assert!(!without.contains("area"), "{}", without);
        assert_eq!(with.replace("        area : 1.2512;\n", ""), without);
    }

    #[test]
    fn when_names_every_input() {
        let inputs = vec!["A".to_string(), "B".to_string(), "CIN".to_string()];
        assert_eq!(when(&inputs, 0b101), "A&!B&CIN");
        assert_eq!(when(&inputs, 0), "!A&!B&!CIN");
    }
}
