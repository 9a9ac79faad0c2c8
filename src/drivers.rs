// Driver cells, corners and kit files

use std::path::{Path, PathBuf};

use crate::error::Failure;
use crate::line::KIT;

/// One driver cell of the kit and the input state in which it is characterised.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct DriverCell {
    pub name: &'static str,
    /// Ports in the order of the kit's subcircuit
    pub ports: &'static [&'static str],
    pub output: &'static str,
    /// The switching input
    pub input: &'static str,
    /// Other inputs and their levels (true for VDD)
    pub sides: &'static [(&'static str, bool)],
    pub inverting: bool,
    /// Liberty `when` of the kit's arc that matches the side inputs, empty where the input has one arc
    pub when: &'static str,
    /// Liberty function of the output, as Wulex writes it
    pub function: &'static str,
}

/// The reference inverter, whose g is 1 and whose fit sets tau.
pub const REFERENCE: &str = "sg13g2_inv_1";

pub const CELLS: [DriverCell; 7] = [
    DriverCell {
        name: "sg13g2_inv_1",
        ports: &["Y", "A", "VDD", "VSS"],
        output: "Y",
        input: "A",
        sides: &[],
        inverting: true,
        when: "",
        function: "!A",
    },
    DriverCell {
        name: "sg13g2_inv_8",
        ports: &["Y", "A", "VDD", "VSS"],
        output: "Y",
        input: "A",
        sides: &[],
        inverting: true,
        when: "",
        function: "!A",
    },
    DriverCell {
        name: "sg13g2_nand2_1",
        ports: &["Y", "A", "B", "VDD", "VSS"],
        output: "Y",
        input: "A",
        sides: &[("B", true)],
        inverting: true,
        when: "",
        function: "!(A&B)",
    },
    DriverCell {
        name: "sg13g2_nor3_1",
        ports: &["Y", "A", "B", "C", "VDD", "VSS"],
        output: "Y",
        input: "A",
        sides: &[("B", false), ("C", false)],
        inverting: true,
        when: "",
        function: "!(A|B|C)",
    },
    DriverCell {
        name: "sg13g2_a21oi_1",
        ports: &["Y", "A1", "A2", "B1", "VDD", "VSS"],
        output: "Y",
        input: "A1",
        sides: &[("A2", true), ("B1", false)],
        inverting: true,
        when: "",
        function: "!((A1&A2)|B1)",
    },
    DriverCell {
        name: "sg13g2_mux2_1",
        ports: &["X", "A0", "A1", "S", "VDD", "VSS"],
        output: "X",
        input: "A0",
        sides: &[("A1", false), ("S", false)],
        inverting: false,
        when: "",
        function: "(!S&A0)|(S&A1)",
    },
    DriverCell {
        name: "sg13g2_xnor2_1",
        ports: &["Y", "A", "B", "VDD", "VSS"],
        output: "Y",
        input: "A",
        sides: &[("B", false)],
        inverting: true,
        when: "!B",
        function: "!(A^B)",
    },
];

/// The buffer that the library holds beside the driver cells, because Yosys's ABC mapping needs
/// a buffer gate (Driver-cell Liberty in the architecture). It has no logical-effort fit.
pub const BUFFER: DriverCell = DriverCell {
    name: "sg13g2_buf_1",
    ports: &["X", "A", "VDD", "VSS"],
    output: "X",
    input: "A",
    sides: &[],
    inverting: false,
    when: "",
    function: "A",
};

/// The cells of Wulex's Liberty: the driver cells and the buffer.
pub fn library_cells() -> Vec<&'static DriverCell> {
    CELLS.iter().chain(std::iter::once(&BUFFER)).collect()
}

/// The cell of the library of this name.
pub fn library_cell(name: &str) -> Result<&'static DriverCell, Failure> {
    library_cells()
        .into_iter()
        .find(|cell| cell.name == name)
        .ok_or_else(|| {
            Failure::Input(format!(
                "'{name}' is not a cell of the library (the cells are {})",
                library_cells()
                    .iter()
                    .map(|cell| cell.name)
                    .collect::<Vec<_>>()
                    .join(", ")
            ))
        })
}

/// The driver cell of this name.
pub fn cell(name: &str) -> Result<&'static DriverCell, Failure> {
    CELLS.iter().find(|cell| cell.name == name).ok_or_else(|| {
        Failure::Input(format!(
            "'{name}' is not a driver cell (the cells are {})",
            CELLS.map(|cell| cell.name).join(", ")
        ))
    })
}

impl DriverCell {
    /// Instance line of the cell with its ports on the given nets and an optional multiplier.
    ///
    /// `output` and `input` name the nets of the output and the switching input. Side inputs
    /// go to `vdd` or `0`, and the supplies to `vdd` and `0`.
    pub fn instance(&self, name: &str, output: &str, input: &str, multiplier: usize) -> String {
        let nets: Vec<&str> = self
            .ports
            .iter()
            .map(|&port| match port {
                "VDD" => "vdd",
                "VSS" => "0",
                _ if port == self.output => output,
                _ if port == self.input => input,
                _ => match self.sides.iter().find(|(side, _)| *side == port) {
                    Some((_, true)) => "vdd",
                    Some((_, false)) => "0",
                    None => unreachable!("every port of {} has a net", self.name),
                },
            })
            .collect();
        self.line(name, &nets, multiplier)
    }

    /// Instance line with each signal port on the net that `net_of` gives it, and the supplies
    /// on `vdd` and `0`.
    pub fn instance_on(
        &self,
        name: &str,
        net_of: impl Fn(&str) -> String,
        multiplier: usize,
    ) -> String {
        let nets: Vec<String> = self
            .ports
            .iter()
            .map(|&port| match port {
                "VDD" => "vdd".to_string(),
                "VSS" => "0".to_string(),
                _ => net_of(port),
            })
            .collect();
        let nets: Vec<&str> = nets.iter().map(String::as_str).collect();
        self.line(name, &nets, multiplier)
    }

    /// Signal inputs in the order of the kit's subcircuit.
    pub fn inputs(&self) -> Vec<&'static str> {
        self.ports
            .iter()
            .copied()
            .filter(|&port| port != self.output && port != "VDD" && port != "VSS")
            .collect()
    }

    fn line(&self, name: &str, nets: &[&str], multiplier: usize) -> String {
        let mut line = format!("X{name} {} {}", nets.join(" "), self.name);
        if multiplier != 1 {
            line.push_str(&format!(" m={multiplier}"));
        }
        line
    }
}

/// One corner of the kit's 1.2 V Liberty.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Corner {
    pub name: &'static str,
    /// MOS corner of the kit's models (tt, ss, ff)
    pub process: &'static str,
    pub vdd: f64,
    pub temp: f64,
    /// The kit's Liberty of the same corner
    pub liberty: &'static str,
}

pub const CORNERS: [Corner; 3] = [
    Corner {
        name: "typ",
        process: "tt",
        vdd: 1.20,
        temp: 25.0,
        liberty: "sg13g2_stdcell_typ_1p20V_25C",
    },
    Corner {
        name: "slow",
        process: "ss",
        vdd: 1.08,
        temp: 125.0,
        liberty: "sg13g2_stdcell_slow_1p08V_125C",
    },
    Corner {
        name: "fast",
        process: "ff",
        vdd: 1.32,
        temp: -40.0,
        liberty: "sg13g2_stdcell_fast_1p32V_m40C",
    },
];

/// The corner of this name.
pub fn corner(name: &str) -> Result<&'static Corner, Failure> {
    CORNERS
        .iter()
        .find(|corner| corner.name == name)
        .ok_or_else(|| {
            Failure::Input(format!(
                "corner '{name}' is not one of {}",
                CORNERS.map(|corner| corner.name).join(", ")
            ))
        })
}

impl Corner {
    /// Model and corner lines for a deck run outside signoff, the same as its header.
    pub fn header(&self, kit: &Kit) -> String {
        let models = kit.root.join("libs.tech/ngspice/models");
        let mut text = format!("* {}\n", self.name);
        for (file, section) in [
            ("cornerMOSlv.lib", format!("mos_{}", self.process)),
            ("cornerMOShv.lib", format!("mos_{}", self.process)),
            ("cornerRES.lib", "res_typ".to_string()),
            ("cornerCAP.lib", "cap_typ".to_string()),
            ("cornerHBT.lib", "hbt_typ".to_string()),
            ("cornerDIO.lib", format!("dio_{}", self.process)),
        ] {
            text.push_str(&format!(".lib {} {section}\n", models.join(file).display()));
        }
        text.push_str(&format!(".temp {}\n.param vdd={}\n", self.temp, self.vdd));
        text
    }
}

/// Files of the kit below $PDK_ROOT.
#[derive(Debug, Clone, PartialEq)]
pub struct Kit {
    /// The kit's own folder, $PDK_ROOT/ihp-sg13g2
    pub root: PathBuf,
}

impl Kit {
    /// The kit named `name` below `pdk_root`.
    pub fn new(name: &str, pdk_root: Option<&str>) -> Result<Kit, Failure> {
        if name != KIT {
            return Err(Failure::Input(format!(
                "kit '{name}' is not supported (only {KIT})"
            )));
        }
        match pdk_root {
            Some(root) if !root.is_empty() => Ok(Kit {
                root: Path::new(root).join(KIT),
            }),
            _ => Err(Failure::Input(
                "PDK_ROOT is not set, so the kit's cells can't be found".to_string(),
            )),
        }
    }

    /// Folder that holds the kit, as $PDK_ROOT.
    pub fn pdk_root(&self) -> &Path {
        self.root.parent().expect("the kit lies below PDK_ROOT")
    }

    /// Name of the kit, as $PDK.
    pub fn name(&self) -> &'static str {
        KIT
    }

    /// The kit's SPICE netlist of the standard cells.
    pub fn cells(&self) -> PathBuf {
        self.root
            .join("libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    }

    /// The kit's LEF of the standard cells, which gives their sizes.
    pub fn cell_lef(&self) -> PathBuf {
        self.root
            .join("libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef")
    }

    /// The kit's ngspice start-up file, which loads the PSP models through OSDI.
    pub fn spiceinit(&self) -> PathBuf {
        self.root.join("libs.tech/ngspice/.spiceinit")
    }

    /// The kit's Liberty of a corner.
    pub fn liberty(&self, corner: &Corner) -> PathBuf {
        self.root
            .join("libs.ref/sg13g2_stdcell/lib")
            .join(format!("{}.lib", corner.liberty))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn every_port_has_a_net() {
        for cell in &CELLS {
            let line = cell.instance("1", "out", "in", 3);
            assert!(line.ends_with(&format!("{} m=3", cell.name)), "{line}");
            assert_eq!(line.split_whitespace().count(), cell.ports.len() + 3);
            assert_eq!(line.matches(" out ").count(), 1, "{line}");
            assert_eq!(line.matches(" in ").count(), 1, "{line}");
        }
    }

    #[test]
    fn instance_places_side_inputs() {
        let nor = cell("sg13g2_nor3_1").unwrap();
        assert_eq!(
            nor.instance("3", "n3", "n2", 1),
            "X3 n3 n2 0 0 vdd 0 sg13g2_nor3_1"
        );
        let mux = cell("sg13g2_mux2_1").unwrap();
        assert_eq!(
            mux.instance("d", "x", "a", 7),
            "Xd x a 0 0 vdd 0 sg13g2_mux2_1 m=7"
        );
    }

    #[test]
    fn instance_on_names_every_port() {
        let a21oi = cell("sg13g2_a21oi_1").unwrap();
        let line = a21oi.instance_on("dut", |port| format!("n_{port}"), 1);
        assert_eq!(line, "Xdut n_Y n_A1 n_A2 n_B1 vdd 0 sg13g2_a21oi_1");
        assert_eq!(a21oi.inputs(), ["A1", "A2", "B1"]);
        assert_eq!(BUFFER.inputs(), ["A"]);
        assert_eq!(library_cells().len(), 8);
        assert_eq!(library_cell("sg13g2_buf_1").unwrap().output, "X");
        assert!(library_cell("nokit_buf_1").is_err());
    }

    #[test]
    fn wrong_names_fail() {
        assert!(cell("nokit_inv_1").is_err());
        assert!(corner("nokit").is_err());
        assert!(Kit::new("nokit", Some("/opt/pdk")).is_err());
        assert!(Kit::new(KIT, None).is_err());
        assert!(Kit::new(KIT, Some("")).is_err());
    }

    #[test]
    fn header_names_the_corner_models() {
        let kit = Kit::new(KIT, Some("/pdk")).unwrap();
        let header = corner("slow").unwrap().header(&kit);
        assert!(header.contains("cornerMOSlv.lib mos_ss\n"));
        assert!(header.contains(".temp 125\n.param vdd=1.08\n"));
    }
}
