# nepcorr

nepcorr is a Python library that writes Magic Tcl for compact, matched analog primitives on SKY130 1.8 V devices, and the blocks built from them. Every device comes from the kit's own Magic generators (`sky130::sky130_fd_pr__nfet_01v8_draw`, `sky130::sky130_fd_pr__pfet_01v8_draw` and `sky130::sky130_fd_pr__cap_mim_m3_1_draw`), which the Tcl of a primitive calls finger by finger or unit by unit. The primitive then joins them on li and metal, draws its guard ring, and labels its ports on metal. Its SPICE netlist is written from its parameters, never from its layout, so LVS compares two independent views.

The first block built from the library is an integrating correlator for an impulse-radio receiver. Its schematic is drawn, and sign-off holds it to the rows of the specification until the layout is drawn. `signoff/pending` lists what is still open.

## Getting started

You need the machine's EDA tools on `PATH` (Magic, Netgen, KLayout, ngspice), `PDK_ROOT` pointing at a kit folder with `sky130A`, Python 3.11, `PYTHON_EXE` naming a Python with the `klayout` module, and the sign-off command `signoff`. The project uses `signoff` as its sign-off tool and does not ship it.

Two commands set up and check everything:

```
make        # creates .venv, draws every layout into build/, writes every netlist, sizes the correlator and runs its pulse bench at tt
make test   # runs pytest, then signoff run signoff/nepcorr.toml, then the checks that read its report
```

`make test` fails when sign-off fails. A cell, bench or row is signed off only when the last line that `signoff run` prints is `SIGNOFF PASS`. While `signoff/pending` holds rows, the run ends with `SIGNOFF OPEN`, which passes CI but signs nothing off.

## Primitives

Each primitive is a class with its parameters, `magic_tcl()`, `spice()` and `footprint_um2`. The footprint is the bounding box of the GDS that Magic writes, implants and n-well included, which is also the `area_um2` that sign-off measures. `python -m nepcorr list` prints the default cells.

| cell | class | default parameters | footprint (um2) |
| --- | --- | --- | --- |
| `diff_pair` | `DiffPair` | NMOS, W = 2 um, L = 0.15 um, 4 fingers a device, ABBA, p-tap ring | 27.03 |
| `switch_quad` | `SwitchQuad` | NMOS, W = 1.5 um, L = 0.5 um, 4 fingers a device, p-tap ring | 58.77 |
| `cascode_mirror` | `CascodeMirror` | PMOS with cascodes, W = 1.5 um, L = 1 um, 2 reference and 12 output fingers (1:6), n-tap ring | 158.08 |
| `reset_switch` | `ResetSwitch` | transmission gate, PMOS 4 um and NMOS 2 um, L = 0.15 um, half-size dummies, both rings | 31.93 |
| `mim_array` | `MimArray` | 2 by 2 units of 4 um by 4 um, anti-parallel halves | 145.08 |
| `ptap_ring` | `PTapRing` | 10 um by 10 um inside | 113.42 |
| `nwell_ring` | `NWellRing` | 10 um by 10 um inside | 115.78 |

The footprints were printed by `python -m nepcorr list`, and `make test` compares each with the `area_um2` figure of `signoff run signoff/nepcorr.toml` to within 1%.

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

### Cascode mirror

`CascodeMirror(device="pmos", w=1.5, l=1.0, ref_fingers=2, out_fingers=12, cascode=True, ring=True)` draws a reference and an output branch on one diffusion. The ratio is `out_fingers / ref_fingers`, and both counts must be even, because the unit of the row is two fingers that share a drain. The reference units are spread mirror-symmetrically among the output units (OOOROOO for 1:6), so both branches share one centroid. A ratio that can't be placed that way, such as 1:5, is refused, and 2:10 draws it instead.

With cascodes each unit is a stack of four fingers (S, mirror, inner node, cascode, drain, cascode, inner node, mirror, S), and every finger has the same W and L. The mirror gates are tied to IN on met2, so the reference is diode-connected at the top of its cascode, and the cascode gates come out at VC for a bias branch to set. Without cascodes IN is the diode-connected drain of the reference. The tail mirror is drawn without cascodes and the bleed sources with them.

| port | description |
| --- | --- |
| IN | reference current input, tied to the mirror gates, on met2 |
| OUT | output drain, on met2 |
| VC | cascode gates, on met1 (only with cascodes) |
| S | common source, on met2 |
| VDD or VSS | body, the ring's met1 |

### Reset switch

`ResetSwitch(kind="tgate", wn=2.0, wp=4.0, l=0.15, fingers=2)` draws an NMOS, a PMOS or a transmission-gate switch between A and B, which is on while CLK is high and CLKB low. Each device is split into `fingers` fingers, and each node carries a dummy of half the device's width with its source and drain shorted to that node. The dummies take the complementary clock, so they take back the channel charge that the switch injects when it opens. One row reads A, dummy, A, switch, B, dummy, B, switch, A. The NMOS half sits in a p-tap ring and the PMOS half in an n-tap ring beside it, and met2 joins A, B and each clock across both.

| port | description |
| --- | --- |
| A, B | switched nodes, on met2 |
| CLK | NMOS gate and PMOS dummies, on met1 |
| CLKB | PMOS gate and NMOS dummies, on met1 |
| VDD, VSS | n-well and substrate rings, on met1 |

A finger must carry two met2 tracks, so W / `fingers` must be at least 0.66 um (1.32 um for the default two fingers) and must fall on the 0.01 um grid.

At tt and 27 °C, with CLK at 1.8 V and both ends at 1.2 V, the default switch has an on-resistance of 2266 ohm in ngspice and 2152 ohm by the closed-form triode model of `nepcorr.analysis.switch`, which reads every figure from the kit's model cards (`tests/test_switch_ron.py` at commit 5782746). The PMOS half carries all of it there, because the NMOS has only 0.6 V of gate drive against a threshold of 0.92 V with its body 1.2 V below the source. `tests/test_switch_ron.py` holds the two within 25% and shows that a switch of half the width falls outside that band in both directions.

### MiM capacitor array

`MimArray(w=4.0, l=4.0, columns=2, rows=2, anti_parallel=True)` places unit `sky130_fd_pr__cap_mim_m3_1` capacitors, each drawn by the kit's generator, in an array that is routed on met4. With `anti_parallel=True` each unit is in the same half as its mirror image through the array's centre, and the two halves are joined top to bottom plate the opposite way round, so the bottom plates are split evenly between A and B and both halves share one centroid. The unit count must then be a multiple of 4. With `anti_parallel=False` every top plate is on A.

The kit's figures of 2 fF/um2 and 0.19 fF/um give 35.0 fF for each default unit and 140.2 fF between A and B, and ngspice reads 137.8 fF at tt (`tests/test_mim_array.py` at commit 5782746). Magic's extraction of the default cell with coupling capacitance (`extract all`, then `ext2spice cthresh 0`, at the same commit) adds 11.0 fF of wiring between A and B. `signoff extract` of the default cell at commit e17365e gives the same 11.0 fF, and its wiring adds more capacitance to the substrate on B (3.47 fF) than on A (2.04 fF). Units sit 1.14 um apart, which the capm-to-met3 spacing of 1.34 um sets. The ports A and B are labelled on met4.

### Guard rings

`PTapRing(width=10.0, height=10.0)` draws a closed p+ tap ring with contacts through li to met1, tied to VSS, round a clear inside of the given size. `NWellRing` draws the same ring in n+ tap over an n-well that fills it and reaches 0.18 um past the tap, tied to VDD. The pair, the quad, the mirror and the switch draw the same rings round their devices, 0.34 um clear of diffusion and poly.

### Limits of the parameters

W must be at least 0.42 um and L at least 0.15 um, both on a 0.01 um grid. The source and drain straps run on met2 over the fingers, so W must also fit their tracks on a 0.40 um pitch: 1.06 um for a pair or a mirror, 1.46 um for a quad and 0.66 um for a switch finger. A MiM unit is 2 um to 30 um on each side. Any other kit than `sky130` is refused.

With `ring=False` a pair, quad or mirror has no body tap and no body label. Such a cell is meant to sit inside a ring that the block above draws, and on its own it fails the latch-up rule (LU.2) and the body port's label check.

## Sizing

The correlator is sized by code. `make sizing` runs `python -m nepcorr.sizing`, which picks every device size from the gm/ID tables at tt, simulates the cell in ngspice at the five corners of the specification, moves C_int, the reset switch, the trim DAC's unit current and the tail and bleed ratios toward their budgets, and repeats for up to seven passes. A final pass adds 30 mismatch seeds at each corner. It prints the devices and one table for each corner, says on its own line every budget that does not close, and writes `build/sizing.json`, from which the schematic takes its sizes. It took 51 s on eight cores for the run that `doc/sizing.rst` quotes (`make sizing` at commit c6ab30b), which confirmed its options in one pass. Two budgets of the plan's CMFB do not close in that run, the output common mode over the seeds at ff_cold and ff_hot and the quad current's spread (Sizing of the correlator, section Open points). `doc/sizing.rst` explains each choice and holds the tables of a named run.

| module | contents |
| --- | --- |
| `nepcorr/gmid.py` | the gm/ID sweep (`make tables`) and the table reader with scipy interpolation |
| `nepcorr/tables/` | one CSV file for each device and corner, each naming its generator in its first line |
| `nepcorr/pulse.py` | the pulse of equation 10, its band and energy, the correlation integral, the leaky integrator and the noise of one window |
| `nepcorr/cell.py` | the cell's netlist, written from a `Design` |
| `nepcorr/cellsim.py` | the cell's ngspice runs: operating point, output admittance, multiplier transfers, reset switch, trim DAC and common-mode step |
| `nepcorr/sizing.py` | the sizing loop, the budgets and the report |

`make tables` sweeps both 1.8 V devices at six lengths over VGS, VDS and VSB at the five corners. The tables are committed, and a test re-runs one point of the sweep to catch a stale table.

## Correlator schematic and benches

The correlator's schematic is drawn from the sizing. `make schematic` writes `xschem/correlator.sch` and its symbol `xschem/correlator.sym` from `build/sizing.json` with the kit's `sky130_fd_pr` symbols, one labelled instance for each device of the sizing, and you commit both files. `make netlists` fails when the committed schematic differs from what the sizing gives, netlists it with xschem in batch into `build/spice/correlator.spice`, and compares every instance's W, L, finger count and nets with the sizing. The netlist holds kit devices only, with no `m=`.

| port | direction | description |
| --- | --- | --- |
| VDD, VSS | supply | 1.8 V and ground. The schematic meets the rows at 1.8 V. At 1.62 V the four peak rows fail (see below) |
| RFP, RFN | input | received pulse, differential, at the RF common mode (1.2 V) |
| LOP, LON | input | template, differential, at the LO common mode (1.4 V) |
| OUTP, OUTN | output | integrated differential voltage |
| RST, RSTB | input | clear phase and its complement |
| TRIM[9:0] | input | trim code, TRIM[9] the most significant; a bit at VDD steers its current to the OUTP side |
| IBIAS | input | 50 uA reference current into the cell |
| VCM | input | output common-mode reference (1.2 V) |

The specification holds VDD at 1.8 V at every corner and states no tolerance, so sign-off runs every bench at 1.8 V. The table gives the `pulse` bench at lower supplies from `signoff sim signoff/nepcorr.toml pulse --schematic --at vdd=1.71,1.62` at commit 867427e, in which VDD, the RST levels and the trim bits follow the supply while RF, LO and VCM keep their common modes. Each figure is the worst of the five corners, at the corner named, and the 1.80 V line is that of `signoff run` at commit 3ca1a33. The `op` and `lo_only` benches were not run below 1.8 V.

| VDD | `peak_mv` | `inverted_peak_mv` | `peak_early_mv`, `peak_late_mv` | `residue_mv` | `residue_mv`, 30 mismatch samples |
| --- | --- | --- | --- | --- | --- |
| 1.80 V | 146.5 (ss_hot) | -147.4 (ss_hot) | 146.1, 146.6 (ss_hot) | 0.066 (ss_cold) | 0.195 (ss_cold) |
| 1.71 V | 109.3 (ss_hot) | -109.8 (ss_hot) | 109.2, 109.3 (ss_hot) | 0.151 (ss_cold) | 0.371 (ss_cold) |
| 1.62 V | 43.1 (ss_hot) | -43.8 (ss_hot) | 43.2, 43.0 (ss_hot) | 0.074 (ss_cold) | 0.113 (ss_cold) |

At 1.62 V the four peak rows (`pulse_peak`, `inverted_peak`, `peak_early`, `peak_late`) fail at tt, ss_hot and ff_hot, and both residue rows are still met. The logs of the same run also show that at 1.62 V the gain falls to 17 to 32% of its value at 1.8 V, and the held fraction to 0.69 to 0.76, against 0.97 to 0.98 at 1.8 V.

The benches are ngspice decks in `benches/`, which sign-off runs on the netlist at every corner. `make benches` writes `build/bench/sizing.spice`, which gives the decks the pulse, the fine steps that make one coarse step of the trim DAC and the DAC's unit current, both the sizing's figures at tt. The include and the decks hold no figure of the corner being run, because a receiver's controller doesn't know its process corner.

| bench | what it does | figures |
| --- | --- | --- |
| `op` | DC point with RST asserted at code 512, then RST released and a differential kick of about 20 mV on the outputs at codes 0, 512 and 1023, with an inductor carrying the DC difference current so the outputs stay balanced | `tail_v`, `quad_source_v`, `headroom_mv` (least VDS - VDSAT of the saturated devices), `bias_margin_mv`, `tau_o_ns` (least of the three codes, from the decay at 10, 50 and 90 ns) |
| `lo_only` | one 6.5 ns period from a DC point with RST asserted, LO pulse of 144 mV p-p centred at 3.75 ns, RF at its common mode, 10 fF on each output; the trim search in one ngspice run | `end_mv`, `trim_code`, `trim_ua`, `untrimmed_mv`, `lo_part_mv`, `windows`, `end_cm_v` (output common mode at 6.25 ns of the window whose code the search kept) |
| `pulse` | the `lo_only` trim search, then at the code found four runs from a DC point with RST asserted to 7.70 ns with synchronized 144 mV p-p pulses (centred at 3.75 ns, centred with RF inverted, early at 1.875 ns, late at 5.625 ns), two runs of the integral check's pulses, and four runs with DC inputs for the gain; 10 fF on each output | `peak_mv`, `inverted_peak_mv` (signed), `peak_early_mv`, `peak_late_mv`, `held_fraction` (value at 6.25 ns over the peak, centred), `residue_mv` (largest magnitude at 7.50 ns of the four pulse runs), `supply_ma` (mean VDD current from 0 to 6.5 ns, centred, which holds IBIAS because its source hangs from VDD), `gain` (V/s for each V² of input product), `trim_code`, `end_cm_v` (output common mode at 6.25 ns, centred); from the `post` script `integral_out_mv`, `integral_expected_mv` and `integral_error_pct` |

The trim search runs in the `lo_only` deck's control block, in the way a receiver would run it with the RF muted. It knows its own readings and two figures of the design, the fine steps that make one coarse step and the 250 mV up to which the cell reads linearly, and nothing of the corner being run. It reads code 512, then steps two coarse codes toward zero until two windows inside the linear range give the coarse slope, and places the zero in the fine range of the nearest coarse code. The fine search then holds the coarse code and steps by the coarse slope over the ratio, or by the secant of its last two windows. It stops within 0.6 of a fine step, or where two neighbouring codes read on either side of zero, and runs at most ten windows. It keeps the code that read nearest zero. `doc/trim.rst` tells how the receiver runs the trim on silicon.

Both trimming decks include the one search, `benches/trim_search.inc`, inside their `.control` sections, and `tests/test_pulse_bench.py` fails when either holds a search of its own. The residue is read at 7.50 ns, 1.00 ns after RST rises at the start of the next period, because the DC point has already cleared the outputs and a residue read in the first clear would pass with any switch. `make pulse`, which `make` runs, prints the bench's figures at tt on the schematic in about 7 s. The `residue_mismatch` row runs the `pulse` bench in 30 mismatch samples at every corner, and `lo_only_3sigma_wide` the LO-only row in 90 samples at ff_cold and ff_hot. In `signoff run` at commit 3ca1a33 the residue was at most 0.20 mV in any sample, and the output common mode at the end of the window lay within 1.154 to 1.247 V in the `pulse` samples and 1.179 to 1.232 V in the `lo_only` samples, for VCM = 1.2 V.

The multiplier gain comes from four runs with 10 mV DC inputs on RF and LO in all four sign combinations. The output slope from 2.25 to 4.25 ns gives (s₊₊ − s₊₋ − s₋₊ + s₋₋)/4, so the offset and each input's own feedthrough cancel. The integral check (`nepcorr/analysis/integral.py`, the bench's `post` script) reads the waveforms of two runs with pulses of 30 mV peak and τm = 1.4 ns centred at 3.75 ns, once with RF as it is and once inverted. It integrates the applied v_RF·v_LO with numpy from 1.25 to 6.0 ns, scales it by the printed gain, and compares it with half the difference of the two outputs' change over the same span, which cancels the offset and the LO's own feedthrough. The pulses are wider than the signal's, so the check judges the integration and not the cell's bandwidth, and small, so they compress the multiplier by under 10% while they give at least 20 mV at every corner (`tests/test_pulse_bench.py` holds both on the schematic). A missing, truncated or garbled waveform, or a missing or garbled gain, fails the check.

| target | what it runs |
| --- | --- |
| `make mc` | the LO-only row with 300 mismatch samples through `signoff sim` at each corner of `MC_CORNERS` (tt, ss_cold and ff_hot), printing mean, 3 sigma and the worse of mean - 3 sigma and mean + 3 sigma, and failing where that is over 10 mV |
| `make dac-sweep` | the DAC alone at DC with 30 seeds at tt and ss_cold, every code within 300 of the middle |
| `make trim-checks` | the two hand comparisons of the trim at tt, and the `op` bench against the sizing |
| `make trim-drift` | 30 seeds trimmed at the corner's temperature, then run 5 C below and above with the same codes |
| `make three-period` | three periods at tt with one seed at its trimmed code |
| `make trim-noise` | a `.noise` and an AC run of the whole cell in the integrate phase at every corner, weighted by the 5 ns window, giving the rms noise of one window and of the mean of 32 |
| `make trim-wait` | one window at code 520 after a hold of growing length from power-up and from IBIAS's return, at every corner, giving the least wait after which the end value is within half a fine step of its settled value |

## Checks

| check | command | what it shows |
| --- | --- | --- |
| sign-off | `signoff run signoff/nepcorr.toml` | DRC in Magic's and KLayout's full rules, LVS, extraction, the specification rows and the planted faults |
| guard rings | `make check-rings` | each cell holds exactly the tap rings that its primitive draws, every tap ring is a closed loop of tap with contacts up to met1, on VSS (p-tap) or VDD (n-tap), and every MOS diffusion sits inside a ring of its polarity |
| deviceless LVS | `make check-empty-lvs` | each ring's extracted ports match its schematic, Magic traces its tap to the ring's supply port, and neither view holds a device, because `signoff`'s LVS refuses a schematic without devices |
| unit tests | `.venv/bin/python -m pytest` | Tcl, SPICE, parameters, footprints, Magic's failure handling, the ring check, the switch's on-resistance, the MiM capacitance, the gm/ID tables, the pulse and the sizing code with its hand comparisons (among them the CMFB's fast loop against its gm with G held, the common-mode step against a DC point, and the joined outputs' difference current against a known current), the schematic and its netlist against the sizing, the benches' include, the `op` bench's decay fit, headroom and bias margin on plants and against the sizing at tt, the trim search on model plants, the trim studies' statistics, the noise study's window weighting against a resistor's thermal noise on a capacitor, the wait study's decks and its choice of the least wait, the integral check on synthetic waveforms with a rectangular product against its closed form, the pulse bench on a behavioural plant with cases just past each of its rows, the trimming decks' shared search, and the integral check's pulses on the schematic at every corner |
| figures | `.venv/bin/python -m pytest -m after_signoff` | each footprint against sign-off's `area_um2`, and the pulse bench's peak (tt, ss_hot), residue (ss_cold), supply and gain (tt) against the sizing |

The guard-ring check is `nepcorr/checks/rings.py`, in KLayout Python. It runs under `$PYTHON_EXE`, so set that to a Python with the `klayout` module. Each argument names a GDS and the rings that it must hold, as `python -m nepcorr list --rings --gds build/gds` prints them (for example `build/gds/reset_switch.gds=p,n` or `build/gds/mim_array.gds=none`). It prints one line for each ring and each MOS diffusion that it found and one for the count of rings, and fails on a missing or unreadable GDS, an argument without its rings, and a cell that holds more or fewer rings of either polarity than its primitive draws.

Sign-off plants each of the faults below in a copy of the project and its build.

| fault | patch | must fail |
| --- | --- | --- |
| `ring_segment` | `tests/faults/ring_segment.patch` leaves the left segment out of every tap ring | `make check-rings`, with "ring is open" |
| `quad_device_width` | `tests/faults/quad_device_width.patch` writes the quad device MQ1 at half its width into `build/sizing.json`, so the schematic drawn from it holds the narrow device | the LO-only row (`spec:lo_only_3sigma`) |
| `reset_switch_width` | `tests/faults/reset_switch_width.patch` writes the reset switch devices MSWN and MSWP at half their width into `build/sizing.json` (one cut) | the residue row (`spec:residue`) |

`make lock` copies the locked specification into `signoff/`. Never edit `signoff/nepcorr.limits.toml`, because sign-off compares it with the lock.

## Repository

| folder | contents |
| --- | --- |
| `nepcorr/` | the package: `tcl.py` and `magic.py` run Magic, `primitives/` holds the cells, `checks/` the own checks, `analysis/` the hand calculations, and the sizing modules |
| `xschem/` | the correlator's schematic and symbol, drawn by `make schematic` |
| `benches/` | the ngspice decks that sign-off runs |
| `signoff/` | `nepcorr.toml`, the locked `nepcorr.limits.toml`, and `pending` |
| `doc/` | the design review table, the sizing report and the trim guide |
| `tests/` | pytest tests, `cases/` for the project's own inputs, `fixtures/` for files from elsewhere, `faults/` for planted faults |
| `build/` | everything `make` writes; never committed |
