# Sizing tables

The transistors, inverters and resistors of Blotherm are sized from tables that `design/tables.py` builds
with ngspice at the three project corners. The tables are committed in `design/tables/`, and every file in
that folder is generated, so you must never edit one by hand. A sizing comment in a cell cites the table and
the entry that it used, for example "gm/ID 15 at L 0.15, tables nfet_01v8/tt". The entries most often cited
are collected in `design/tables/index.md`.

## Corners

| Corner | Process | VDD | Temperature | res_high_po and capacitors |
|---|---|---|---|---|
| tt | tt | 1.80 V | 27 C | nominal |
| ss_cold | ss | 1.62 V | -20 C | high |
| ff_hot | ff | 1.98 V | 85 C | low |

The kit's ss and ff sections carry nominal passives, so the script builds its own model header for
ss_cold and ff_hot from the section's include lines, with the high or low resistor and capacitor files
swapped in.

## Tables

| File | Content | Columns |
|---|---|---|
| `<device>_<corner>.csv` | gm/ID sweep of nfet_01v8, pfet_01v8, nfet_01v8_lvt and pfet_01v8_lvt | corner, device, l (um), vgs (V), id_per_w (A/um), gm_id (1/V), gds_id (1/V), ft (Hz) |
| `mos_vth.csv` | threshold voltage per device, corner and L | corner, device, l (um), vth (V) |
| `inverter_delay.csv` | minimum-length inverter driving 1, 2, 4 or 8 copies of itself | corner, wn, wp (um), fanout, tphl_ps, tplh_ps, slew_fall_ps, slew_rise_ps |
| `res_high_po.csv` | resistance at w 1.41 and 2.85 um, l 0.5 to 20 um | corner, w, l (um), ohms |
| `index.md` | key entries with their ids, FO4 delays, and the fitted sheet and end resistance | |

Each MOS device is a single finger 5 um wide with its junction areas, body tied to source, at a drain
bias of 0.6 V. The gate is swept from 0 to VDD in 10 mV steps, and every second point is kept. For the
pfets, vgs is the source-to-gate voltage and the current is positive. L runs over 0.15, 0.18, 0.25,
0.35, 0.5, 0.8 and 1.0 um, except for pfet_01v8_lvt, whose model has no bin below 0.35 um.

The quantities are taken as follows:

- The drain current is measured at the source terminal, so drain junction leakage is left out.
- gm/ID is the central difference of ln(ID) over VGS, and gds/ID the central difference of ln(ID) over
  VDS at 0.59 and 0.61 V. Both include the device's own series resistance.
- fT is gm / (2 pi Cgg), with Cgg the sum of the model's intrinsic cgg and its overlap capacitances, read
  from the device probes.
- vth is the gate voltage at a constant current of 100 nA times W/L, at the same 0.6 V drain bias.
- Points with less than 0.1 pA of current are dropped, because they are at the simulator's roundoff.

The inverter's input is an ideal source with 50 ps edges (0 to 100%). The delays are measured at VDD/2
and the slews between 20% and 80% of VDD. Every load inverter drives an open output.

## Using the tables

To read an entry at any gm/ID, run the lookup from the project root:

```
python3 design/tables.py --lookup nfet_01v8 tt 0.15 15
```

It prints VGS, ID/W, fT and gds/ID, linearly interpolated in gm/ID between the two neighbouring rows of the
given L. From Python, `lookup(device, corner, length, gm_id)` returns the same values as a dict. Only the
tabulated lengths are accepted. The lookup uses the part of the curve above the last rise of gm/ID, and it
raises an error for a gm/ID outside that part, for an unknown device or corner, and for a missing table.

Note these features of the models before you size:

- gm/ID of nfet_01v8 at tt peaks at 24.7 1/V at L 0.15 and 27.4 1/V at L 1.0. It peaks higher at ss_cold
  because of the lower temperature.
- pfet_01v8 at L 0.15 has a hump in gm/ID near VSG 0.66 V, so its usable range at tt ends near 15 1/V.
  At longer L its gm/ID flattens near 17 to 18 1/V before it falls, which puts gm/ID 20 deep in weak
  inversion.
- pfet_01v8_lvt at L 0.35 already conducts about 80 nA/um at VSG 0 at ff_hot.
- A res_high_po segment has a large end resistance (about 140 ohm at w 2.85), so a short segment is mostly
  head. Use the fitted Rs and R_end in `index.md` for lengths beyond the table.

## Rebuilding and checking

To rebuild every table, run from the project root:

```
python3 design/tables.py
```

The script needs ngspice on the path and `PDK_ROOT` set. It runs nine decks (MOS, inverter and resistor at
each corner), at most two ngspice processes at a time, each on one thread, and takes a few seconds.
Decks, logs and raw files are kept in `build/tables_work/`, which is never committed.

To compare a fresh build with the committed tables, run:

```
python3 design/tables.py --check
```

It rebuilds into `build/tables_work/check/` and fails if any simulation fails, if a file is missing or
extra, or if any number differs by more than 0.5%. The tests in `tests/test_tables.py` run the lookup and
sanity checks on the committed tables without simulating.
