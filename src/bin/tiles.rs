// ----------------------------------------------------------------------------
// tiles.rs   command line of the primitive library
// ----------------------------------------------------------------------------

use std::path::{Path, PathBuf};
use std::process::ExitCode;

use cliff_tiles::ota;
use cliff_tiles::prim::desc;
use cliff_tiles::prim::Tile;
use cliff_tiles::sizing::{terminal_currents, Diffusion, Drawn, Junction, Library, Point, Table};
use cliff_tiles::view::{gds, lef, spice};

const USAGE: &str = "usage: tiles primitives [--cells FILE] [--out DIR]
       tiles ota [--lut DIR] [--out DIR] [--devices]
       tiles lut TABLE AXIS=VALUE ...
       tiles junction JUNCTION vj=VALUE [w=W area=AREA perimeter=PERIMETER]
       tiles terminal TABLE JUNCTION w=W ad=AD pd=PD as=AS ps=PS AXIS=VALUE ...

  primitives builds the GDS, SPICE and LEF views of every primitive that
  FILE (default cells/primitives.toml) describes, into DIR/gds, DIR/spice
  and DIR/lef (default DIR is build). Nothing is written when any
  description is missing, garbled or breaks a rule; the exit status is
  then 2.

  ota sizes the OTA from the tables in DIR (default lut) for the
  specification's targets, prints its devices and predicted figures, and
  writes the cells ota, ota_core and ota_bias with their matched groups to
  DIR/spice/ota.spice (default DIR is build), and the same netlist with
  every res_xhigh_po at its value at 0, 27 and 85 C to
  DIR/spice/ota_tcT.spice. --devices also prints each
  device as drawn with its bias point, and the tables' current and gm for
  it at every corner. A target that the tables cannot reach gives one line
  naming it and exit status 2.

  lut prints every value of the gm/ID table TABLE at one bias point, one
  'name = value' line each, for example
    tiles lut lut/nfet_01v8_lvt_ss_0c.lut l_um=1 vgs=0.325 vds=0.3 vsb=-0.125
  Every axis of the table is given once. A point off the grid is refused,
  never extrapolated, and any error gives one line and exit status 2.

  junction prints the three current densities of the junction table
  JUNCTION at the forward bias vj (V), and with the drawn width, area and
  perimeter of one diffusion (um, um2) also its current in A.

  terminal prints the channel, junction, drain, source and bulk currents in
  A of a device of one finger, W wide with the drain and source diffusions
  AD, PD and AS, PS, at a point of the gm/ID table TABLE, for example
    tiles terminal lut/nfet_01v8_lvt_sf_85c.lut lut/nfet_01v8_lvt_sf_85c.jun \\
      w=10 ad=2.9 pd=20.58 as=2.9 ps=20.58 l_um=2 vgs=0.15 vds=0.1 vsb=-0.45
  Each current is positive in the direction of the channel current.";

struct Args {
    cells: PathBuf,
    out: PathBuf,
}

fn parse_args(args: &[String]) -> Result<Args, String> {
    let mut cells = PathBuf::from("cells/primitives.toml");
    let mut out = PathBuf::from("build");
    let mut it = args.iter();
    while let Some(a) = it.next() {
        match a.as_str() {
            "--cells" => cells = it.next().ok_or("--cells needs a file")?.into(),
            "--out" => out = it.next().ok_or("--out needs a folder")?.into(),
            other => return Err(format!("unknown argument '{}'", other)),
        }
    }
    Ok(Args { cells, out })
}

fn write_views(tiles: &[Tile], out: &Path, source: &str) -> Result<(), String> {
    for sub in ["gds", "spice", "lef"] {
        std::fs::create_dir_all(out.join(sub)).map_err(|e| format!("{}: {}", out.join(sub).display(), e))?;
    }
    for tile in tiles {
        let name = tile.name();
        gds::write(tile, &out.join("gds").join(format!("{}.gds", name))).map_err(|e| e.to_string())?;
        let sp = out.join("spice").join(format!("{}.spice", name));
        std::fs::write(&sp, spice::subckt(&tile.subckt, source))
            .map_err(|e| format!("{}: {}", sp.display(), e))?;
        lef::write(tile, &out.join("lef").join(format!("{}.lef", name))).map_err(|e| e.to_string())?;
    }
    Ok(())
}

fn primitives(args: &[String]) -> ExitCode {
    let args = match parse_args(args) {
        Ok(a) => a,
        Err(e) => {
            eprintln!("tiles: {}\n{}", e, USAGE);
            return ExitCode::from(2);
        }
    };

    // Build every tile before anything is written
    let cells = match desc::load(&args.cells) {
        Ok(c) => c,
        Err(e) => {
            eprintln!("tiles: {}", e);
            return ExitCode::from(2);
        }
    };
    let mut tiles = Vec::new();
    for c in &cells {
        match c.build() {
            Ok(t) => tiles.push(t),
            Err(e) => {
                eprintln!("tiles: cell {}: {}", c.name(), e);
                return ExitCode::from(2);
            }
        }
    }

    let source = args.cells.display().to_string();
    if let Err(e) = write_views(&tiles, &args.out, &source) {
        eprintln!("tiles: {}", e);
        return ExitCode::from(1);
    }
    println!("tiles: wrote {} cells to {}", tiles.len(), args.out.display());
    ExitCode::SUCCESS
}

// ----------------------------------------------------------------------------
// OTA
// ----------------------------------------------------------------------------

/// Command line of the committed netlist, named in its header.
const OTA_COMMAND: &str = "tiles ota --out build, copied to views/ota.spice";

fn ota_command(args: &[String]) -> ExitCode {
    let mut lut = PathBuf::from("lut");
    let mut out = PathBuf::from("build");
    let mut devices = false;
    let mut it = args.iter();
    while let Some(a) = it.next() {
        let target = match a.as_str() {
            "--lut" => &mut lut,
            "--out" => &mut out,
            "--devices" => {
                devices = true;
                continue;
            }
            other => {
                eprintln!("tiles: unknown argument '{}'\n{}", other, USAGE);
                return ExitCode::from(2);
            }
        };
        match it.next() {
            Some(v) => *target = PathBuf::from(v),
            None => {
                eprintln!("tiles: {} needs a folder", a);
                return ExitCode::from(2);
            }
        }
    }
    let result = Library::load(&lut)
        .map_err(|e| e.to_string())
        .and_then(|library| ota::design(&library, &ota::Targets::specification()).map_err(|e| e.to_string()))
        .and_then(|design| {
            let netlist = ota::netlist(&design).map_err(|e| e.to_string())?;
            Ok((design, netlist))
        });
    let (design, netlist) = match result {
        Ok(r) => r,
        Err(e) => {
            if let Ok(sized) = Library::load(&lut)
                .map_err(ota::DesignError::Sizing)
                .and_then(|library| ota::design::size(&library, &ota::Targets::specification()))
            {
                eprint!("{}", ota::design::summary(&sized));
            }
            eprintln!("tiles: {}", e);
            return ExitCode::from(2);
        }
    };
    let folder = out.join("spice");
    let path = folder.join("ota.spice");
    if let Err(e) =
        std::fs::create_dir_all(&folder).and_then(|_| std::fs::write(&path, ota::text(&netlist, OTA_COMMAND)))
    {
        eprintln!("tiles: {}: {}", path.display(), e);
        return ExitCode::from(1);
    }

    // The same netlist with the resistors at their value at 0, 27 and 85 C
    for temp in [0, 27, 85] {
        let scaled = match ota::netlist(&design.at_temperature(temp as f64)) {
            Ok(n) => n,
            Err(e) => {
                eprintln!("tiles: {}", e);
                return ExitCode::from(2);
            }
        };
        let command = format!(
            "tiles ota --out build, resistors at {} C by the model card's tc1 and tc2",
            temp
        );
        let scaled_path = folder.join(format!("ota_tc{}.spice", temp));
        if let Err(e) = std::fs::write(&scaled_path, ota::text(&scaled, &command)) {
            eprintln!("tiles: {}: {}", scaled_path.display(), e);
            return ExitCode::from(1);
        }
    }
    print!("{}", ota::design::summary(&design));
    if devices {
        match Library::load(&lut).and_then(|library| device_lines(&library, &design)) {
            Ok(text) => print!("{}", text),
            Err(e) => {
                eprintln!("tiles: {}", e);
                return ExitCode::from(2);
            }
        }
    }
    println!("tiles: wrote {}", path.display());
    ExitCode::SUCCESS
}

/// Each device as drawn with its tt_27c bias point, then the tables' current
/// and gm for it at every corner.
fn device_lines(library: &Library, design: &ota::Design) -> Result<String, cliff_tiles::sizing::SizingError> {
    let mut out = String::new();
    for d in &design.devices {
        let bias: Vec<String> = d.bias.iter().map(|(axis, v)| format!("{}={}", axis, v)).collect();
        out.push_str(&format!(
            "device {} {} finger={} l={} fingers={} {}\n",
            d.name,
            if d.pfet { "pfet_01v8_lvt" } else { "nfet_01v8_lvt" },
            d.finger,
            d.l,
            d.fingers,
            bias.join(" ")
        ));
        for (corner, current, gm) in ota::design::predictions(library, d)? {
            out.push_str(&format!(
                "predict {} {} id={:.6e} gm={:.6e}\n",
                d.name, corner, current, gm
            ));
        }
    }
    Ok(out)
}

// ----------------------------------------------------------------------------
// Table query
// ----------------------------------------------------------------------------

/// NAME=VALUE words as pairs; `form` shows the expected form in a message.
fn pairs(words: &[String], form: &str) -> Result<Vec<(String, f64)>, String> {
    let mut found = Vec::with_capacity(words.len());
    for pair in words {
        let (name, text) = pair
            .split_once('=')
            .ok_or_else(|| format!("'{}' is not {}", pair, form))?;
        let value: f64 = text
            .parse()
            .map_err(|_| format!("'{}' in '{}' is not a number", text, pair))?;
        found.push((name.to_string(), value));
    }
    Ok(found)
}

fn lut_values(args: &[String]) -> Result<Vec<(String, f64)>, String> {
    let (table, words) = args
        .split_first()
        .ok_or("lut needs a table and AXIS=VALUE pairs")?;
    let point = pairs(words, "AXIS=VALUE")?
        .iter()
        .fold(Point::default(), |p, (axis, value)| p.with(axis, *value));

    let table = Table::read(Path::new(table)).map_err(|e| e.to_string())?;
    let values = table.at(&point).map_err(|e| e.to_string())?;
    Ok(values
        .into_iter()
        .map(|(name, value)| (name.to_string(), value))
        .collect())
}

// ----------------------------------------------------------------------------
// Junction and terminal queries
// ----------------------------------------------------------------------------

/// Takes the sizes named in `keys` out of `given`, each at most once.
fn take_sizes(given: &mut Vec<(String, f64)>, keys: &[&str]) -> Result<Vec<Option<f64>>, String> {
    let mut sizes = Vec::with_capacity(keys.len());
    for key in keys {
        let mut found = None;
        for (name, value) in given.iter() {
            if name == key {
                if found.is_some() {
                    return Err(format!("{} is given twice", key));
                }
                found = Some(*value);
            }
        }
        given.retain(|(name, _)| name != key);
        sizes.push(found);
    }
    Ok(sizes)
}

fn junction_values(args: &[String]) -> Result<Vec<(String, f64)>, String> {
    let (file, words) = args
        .split_first()
        .ok_or("junction needs a junction table and vj=VALUE")?;
    let mut given = pairs(words, "NAME=VALUE")?;
    let sizes = take_sizes(&mut given, &["vj", "w", "area", "perimeter"])?;
    if let Some((name, _)) = given.first() {
        return Err(format!("'{}' is not one of vj, w, area, perimeter", name));
    }
    let vj = sizes[0].ok_or("vj needs a value")?;

    let junction = Junction::read(Path::new(file)).map_err(|e| e.to_string())?;
    let density = junction.densities(vj).map_err(|e| e.to_string())?;
    let mut values = vec![
        ("j_area".to_string(), density.area),
        ("j_perimeter".to_string(), density.perimeter),
        ("j_gate".to_string(), density.gate),
    ];
    match sizes[1..] {
        [None, None, None] => {}
        [Some(width), Some(area), Some(perimeter)] => {
            let current = junction
                .current(vj, width, &Diffusion { area, perimeter })
                .map_err(|e| e.to_string())?;
            values.push(("current".to_string(), current));
        }
        _ => return Err("w, area and perimeter are given together or not at all".to_string()),
    }
    Ok(values)
}

fn terminal_values(args: &[String]) -> Result<Vec<(String, f64)>, String> {
    let [table, junction, words @ ..] = args else {
        return Err("terminal needs a table, a junction table, the sizes and AXIS=VALUE pairs".to_string());
    };
    let mut given = pairs(words, "NAME=VALUE or AXIS=VALUE")?;
    let sizes = take_sizes(&mut given, &["w", "ad", "pd", "as", "ps"])?;
    let mut drawn = [0.0; 5];
    for ((size, key), slot) in sizes.iter().zip(["w", "ad", "pd", "as", "ps"]).zip(&mut drawn) {
        *slot = size.ok_or_else(|| format!("size {} needs a value", key))?;
    }
    let [width, ad, pd, source_area, ps] = drawn;
    let drawn = Drawn {
        width,
        drain: Diffusion {
            area: ad,
            perimeter: pd,
        },
        source: Diffusion {
            area: source_area,
            perimeter: ps,
        },
    };
    let point = given
        .iter()
        .fold(Point::default(), |p, (axis, value)| p.with(axis, *value));

    let table = Table::read(Path::new(table)).map_err(|e| e.to_string())?;
    let junction = Junction::read(Path::new(junction)).map_err(|e| e.to_string())?;
    let currents = terminal_currents(&table, &junction, &drawn, &point).map_err(|e| e.to_string())?;
    Ok(vec![
        ("channel".to_string(), currents.channel),
        ("drain_junction".to_string(), currents.drain_junction),
        ("source_junction".to_string(), currents.source_junction),
        ("drain".to_string(), currents.drain),
        ("source".to_string(), currents.source),
        ("bulk".to_string(), currents.bulk),
    ])
}

/// Prints `name = value` lines, or one line of error and exit status 2.
fn print_values(values: Result<Vec<(String, f64)>, String>) -> ExitCode {
    match values {
        Ok(values) => {
            for (name, value) in values {
                println!("{} = {:.6e}", name, value);
            }
            ExitCode::SUCCESS
        }
        Err(e) => {
            eprintln!("tiles: {}", e);
            ExitCode::from(2)
        }
    }
}

fn main() -> ExitCode {
    let args: Vec<String> = std::env::args().skip(1).collect();
    match args.first().map(String::as_str) {
        Some("primitives") => primitives(&args[1..]),
        Some("ota") => ota_command(&args[1..]),
        Some("lut") => print_values(lut_values(&args[1..])),
        Some("junction") => print_values(junction_values(&args[1..])),
        Some("terminal") => print_values(terminal_values(&args[1..])),
        Some("-h") | Some("--help") | Some("help") => {
            println!("{}", USAGE);
            ExitCode::SUCCESS
        }
        _ => {
            eprintln!("{}", USAGE);
            ExitCode::from(2)
        }
    }
}
