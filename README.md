# nepcorr

nepcorr is a Python library that writes Magic Tcl for compact, matched analog primitives on SKY130 1.8 V devices, and the blocks built from them. Every device comes from the kit's own Magic generators (`sky130::sky130_fd_pr__nfet_01v8_draw` and `sky130::sky130_fd_pr__pfet_01v8_draw`), which the Tcl of a primitive calls finger by finger. The primitive then joins the fingers on li, met1 and met2, draws its guard ring, and labels its ports on metal. Its SPICE netlist is written from its parameters, never from its layout, so LVS compares two independent views.

The first block built from the library is an integrating correlator for an impulse-radio receiver. It is not drawn yet, and `signoff/pending` lists what is still open.

## Getting started

You need the machine's EDA tools on `PATH` (Magic, Netgen, KLayout, ngspice), `PDK_ROOT` pointing at a kit folder with `sky130A`, Python 3.11, and the sign-off command `signoff`. The project uses `signoff` as its sign-off tool and does not ship it.

Two commands set up and check everything:

```
make        # creates .venv, draws every layout into build/ and writes every netlist
make test   # runs pytest, then signoff run signoff/nepcorr.toml, then the checks that read its report
```

`make test` fails when sign-off fails. A cell, bench or row is signed off only when the last line that `signoff run` prints is `SIGNOFF PASS`. While `signoff/pending` holds rows, the run ends with `SIGNOFF OPEN`, which passes CI but signs nothing off.

## Primitives

Each primitive is a class with its parameters, `magic_tcl()`, `spice()` and `footprint_um2`. The footprint is the bounding box of the GDS that Magic writes, implants and n-well included, which is also the `area_um2` that sign-off measures. `python -m nepcorr list` prints the default cells.

| cell | class | default parameters | footprint (um2) |
| --- | --- | --- | --- |
| `diff_pair` | `DiffPair` | NMOS, W = 2 um, L = 0.15 um, 4 fingers a device, ABBA, p-tap ring | 27.03 |
| `switch_quad` | `SwitchQuad` | NMOS, W = 1.5 um, L = 0.5 um, 4 fingers a device, p-tap ring | 58.77 |
| `ptap_ring` | `PTapRing` | 10 um by 10 um inside | 113.42 |

The footprints were printed by `python -m nepcorr list` and agree with the `area_um2` figures of `signoff run signoff/nepcorr.toml`.

### Differential pair

`DiffPair(device="nmos", w=2.0, l=0.15, fingers=4, pattern="ABBA", joined_gates=False, ring=True)` draws two devices on one diffusion. The unit of the pattern is two fingers that share a drain, so `fingers` must be even, and the pattern repeats until each device has its fingers. An end dummy sits at each end, with its gate and outer diffusion tied to the common source, so it is off. Device A is contacted on the top gate bar and device B on the bottom one. With `joined_gates=True` every gate is on the top bar and the pair has one gate port, as a load or a mirror needs. A PMOS pair sits in n-well inside an n-tap ring tied to VDD, and an NMOS pair inside a p-tap ring tied to VSS.

| port | NMOS | PMOS |
| --- | --- | --- |
| DA, DB | drains on met2 | drains on met2 |
| GA, GB (or G) | gate bars on met1 | gate bars on met1 |
| S | common source on met2 | common source on met2 |
| body | VSS, the ring's met1 | VDD, the ring's met1 |

### Switching quad

`SwitchQuad(w=1.5, l=0.5, fingers=4, ring=True)` draws four NMOS in two cross-coupled pairs. M1 (LOP) and M2 (LON) share the source SA, M3 (LON) and M4 (LOP) share SB, M1 and M3 drive OUTP, and M2 and M4 drive OUTN. One group of eight fingers is M1 M3 M4 M2 M2 M4 M3 M1, in which every strip of diffusion is shared, and the groups repeat so that all four devices keep one centroid. LOP is contacted on the top bar and LON on the bottom one. The ports are LOP, LON, SA, SB, OUTP, OUTN and VSS.

### P-tap ring

`PTapRing(width=10.0, height=10.0)` draws a closed p+ tap ring with contacts through li to met1, tied to VSS, round a clear inside of the given size. The pair and the quad draw the same ring round their devices, 0.34 um clear of diffusion and poly.

### Limits of the parameters

W must be at least 0.42 um and L at least 0.15 um, both on a 0.01 um grid. The source and drain straps run on met2 over the fingers, so W must also fit their tracks on a 0.40 um pitch: 1.06 um for a pair and 1.46 um for a quad. Any other kit than `sky130` is refused.

With `ring=False` a pair or quad has no body tap and no body label. Such a cell is meant to sit inside a ring that the block above draws, and on its own it fails the latch-up rule (LU.2) and the body port's label check.

## Checks

| check | command | what it shows |
| --- | --- | --- |
| sign-off | `signoff run signoff/nepcorr.toml` | DRC in Magic's and KLayout's full rules, LVS, extraction, and the specification rows |
| deviceless LVS | `make check-empty-lvs` | the ring's extracted ports match its schematic and neither view holds a device, because `signoff`'s LVS refuses a schematic without devices |
| unit tests | `.venv/bin/python -m pytest` | Tcl, SPICE, parameters, footprints and Magic's failure handling |
| figures | `.venv/bin/python -m pytest -m after_signoff` | each footprint against sign-off's `area_um2` |

`make lock` copies the locked specification into `signoff/`. Never edit `signoff/nepcorr.limits.toml`, because sign-off compares it with the lock.

## Repository

| folder | contents |
| --- | --- |
| `nepcorr/` | the package: `tcl.py` and `magic.py` run Magic, `primitives/` holds the cells, `checks/` the own checks |
| `signoff/` | `nepcorr.toml`, the locked `nepcorr.limits.toml`, and `pending` |
| `doc/` | the design review table |
| `tests/` | pytest tests, `cases/` for the project's own inputs, `fixtures/` for files from elsewhere, `faults/` for planted faults |
| `build/` | everything `make` writes; never committed |
