# Matsar

Matsar is a typed Python layout library for the SkyWater SKY130 process. Each primitive and
block is a class with checked parameters, and one description of it writes the ngspice
netlist, the GDS (through `klayout.db`) and the LEF. The first design built from it is
NS-SAR8, an 8-bit charge-redistribution SAR ADC at 5 MS/s with passive residue noise
shaping, on `nfet_01v8_lvt` and `pfet_01v8_lvt` devices at 1.2 V.

## Set-up and use

Two commands do all set-up on a fresh machine. The first creates the Python 3.11 virtual
environment (pydantic, klayout, numpy, pytest) and builds every view of every cell into
`build/`. The second runs the unit tests.

    make build
    make test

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
| matsar/primitives/  | MOSFET, matched pair, latch pair, guard ring, row of ringed groups, met2 track channels, MIM unit, centroid map, static CMOS stages, bootstrapped gate driver |
| matsar/blocks/      | comparator, capacitor array (`cdac`), plate switches (`bpswitch_N`), input bootstrap (`bootstrap`), S0 (`topswitch`), residue network (`residue`) |
| matsar/data/        | centroid maps of the capacitor array and the PMOS leakage table, with their generators' notes |
| matsar/analysis/    | guard ring rule, capacitance reading, DNL bench, zero prediction, gradient study, safe-operating-area check, leakage count |
| benches/            | ngspice testbenches: offset, decision, hysteresis, kickback, supply, settle, ron, soa, droop, switch current, leakage per um |
| signoff/            | sign-off configuration, locked limits, pending list                 |
| spice/, lef/        | committed netlist and LEF views, held equal to the built ones       |
| tests/              | unit tests, own cases, external fixtures, fault patches             |
| doc/                | datasheet, design review table, capacitor array gradient study      |
