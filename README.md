# Matsar

Matsar is a typed Python layout library for the SkyWater SKY130 process. Each primitive and
block is a class with checked parameters, and one description of it writes the ngspice
netlist, the GDS (through `klayout.db`) and the LEF. The first design built from it is
NS-SAR8, an 8-bit charge-redistribution SAR ADC at 5 MS/s with passive residue noise
shaping, on `nfet_01v8_lvt` and `pfet_01v8_lvt` devices at 1.2 V.

## Set-up and use

Two commands do all set-up on a fresh machine. The first creates the Python 3.11 virtual
environment (pydantic, klayout, numpy, pytest), builds every view of every cell into
`build/`, and prints each cell's size, device count, leakage count and the median and
largest extracted wiring capacitance of its control nets, from `signoff extract`. The second
runs the unit tests.

    make build
    make test

`make views` writes the views alone, without the extraction, as the fault entries of the
sign-off configuration need.

## Building a cell from Python

Every cell is a class whose parameters are checked when it is made. A cell made with a
parameter away from its default takes a name that spells the changed parameters (the array
below is `cdac_u2_r64`, the comparator `comparator_inputw6_inputnf8_tailnf6`), so several variants
can live in one GDS file and one netlist. A cell made with its defaults keeps its plain name.

```python
from matsar.blocks.cdac import Cdac
from matsar.blocks.comparator import Comparator

array = Cdac(unit=2.0, residue_units=64)
comparator = Comparator(input_w=6.0, input_nf=8, tail_nf=6)

for cell in (array, comparator):
    cell.write_spice(f"variants/{cell.name}.spice")
    drawing = cell.write_gds(f"variants/{cell.name}.gds")
    cell.write_lef(f"variants/{cell.name}.lef", drawing)
    print(cell.name, len(cell.schematic().devices), "devices")
```

A writer takes a `str` or any path-like object and makes the folder it needs. A parameter out
of its range raises `matsar.cell.ParameterError`, which names the parameter, the value and
the allowed range, and nothing is written. The name is the cell's base name followed by one
part per changed parameter in the class's field order: a short key (`u` for the unit side,
`r` for the residue units, otherwise the parameter's name without underscores) and the value
with `p` for the decimal point and `m` for a minus sign. The plate switch cells keep their
group size in the base name (`bpswitch_64_d2` is the 64-unit cell at twice the drive).

Pictures of each cell's layout, in `doc/pictures/`, are drawn from the built GDS by
`make pictures`.

## Required tools

The machine must carry ngspice, Magic, Netgen and KLayout on PATH, the SKY130 kit under
`$PDK_ROOT/sky130A`, and the sign-off command `signoff`. Sign-off runs the kit's DRC, LVS,
extraction, the LEF check and the testbenches of the specification:

    signoff run signoff/nssar.toml

Only a last line of `SIGNOFF PASS` means signed off. Every item that is not met yet is
listed with its reason in `signoff/pending`, which CI prints, and no release is cut while
that list holds a row. `.ci/run` installs the system packages it needs, runs the two
commands above and then `signoff run` whole.

## Contents

The package is laid out as follows.

| Path                | Contents                                                            |
|---------------------|---------------------------------------------------------------------|
| matsar/tech.py      | SKY130 layers, rules and device names                               |
| matsar/cell.py      | cell base class, SPICE, GDS and LEF writers                         |
| matsar/primitives/  | MOSFET, matched pair, latch pair, guard ring, row of ringed groups, met2 track channels, MIM unit, centroid map, static CMOS stages, bootstrapped gate driver, gate cells of one row height (`gates.py`), row placer and router (`placer.py`) |
| matsar/blocks/      | comparator, capacitor array (`cdac`), plate switches (`bpswitch_N`), input bootstrap (`bootstrap`), S0 (`topswitch`), residue network (`residue`), gate row (`gate_row`) and placer test block (`gate_test`) |
| matsar/data/        | centroid maps of the capacitor array and the PMOS leakage table, with their generators' notes |
| matsar/pictures.py  | layout pictures of the built cells for the datasheet                |
| matsar/analysis/    | guard ring rule, capacitance reading, DNL bench, zero prediction, gradient study, safe-operating-area check, leakage count, wiring capacitance of control nets |
| benches/            | ngspice testbenches: offset, decision, hysteresis, kickback, supply, settle, ron, soa, droop, switch current, leakage per um, gates, dff, gate_test |
| signoff/            | sign-off configuration, locked limits, pending list                 |
| spice/, lef/        | committed netlist and LEF views, held equal to the built ones       |
| tests/              | unit tests, own cases, external fixtures, fault patches             |
| doc/                | datasheet with layout pictures, design review table, gradient study |
