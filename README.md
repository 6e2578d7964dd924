# longrange-lna

A 6.5 GHz receive low-noise amplifier for the UWB ranging radio of a wireless
microcontroller. It is a hard macro on IHP SG13G2, built from sg13_lv devices
alone, for 1.08 to 1.32 V and -40 to 85 C. A production test path of its own
turns the gain that the mixer sees into a DC level on the shared analog test
pad, so that a low-gain part is caught at the LNA and not blamed on the mixer.

The datasheet, with the ports, the control sequence, the results and the main curves, is doc/datasheet.rst.

The core is an inductively source-degenerated cascode whose sizes come from a
firefly search over gm/ID tables characterised in ngspice (Babasafari, Yargholi
and Mostafavi, "Optimal Design of a 6.5GHz Low Noise and High Gain CMOS Low
Noise Amplifier By Single Objective Firefly Algorithm"). The search minimises the
noise figure at a core current of 4.5 mA with S11, S22, S12 and stability as
penalties. Its two-port carries the RF pin, the floorplan's wires, the test
buffer's input at rfout, and the one-device-per-finger form that extraction
gives, on which S11 is centred too. The result is committed in
`sizing/lna_sizes.json`. The closed-form noise factor of the inductively
degenerated stage (Abi and Benhala, "Low Noise Amplifier Design via Hybrid
DE-ACO Optimization Algorithm", Section 4.1), carried to the drawn stage with
its series losses, gate resistances, Cgd and cascode, ranks a fixed sample of
eight matched candidates as the two-port does, with a Spearman coefficient of
0.95 against the 0.8 required (`tests/test_search.py`).

```
   pad + ESD       Lg (Q 10)         lna_core              Ld (Q 10) to vdd
 rfin ─┬────────────/\/\/──── in ─┤Cin├─ M1 ─ M2 ── drain ──┬──┤Cout├──┬── rfout ── 150 fF ∥ 50 Ω
       ┴                         R2 │     │ src                        │ tap
                      gate_bias ────┘     └─ Ls (Q 10) ─ vss           │
   lna_bias (constant-gm ref, 1:10 mirror M3) ─ vcas                   │
                                                   lna_buf ────────────┘── lna_det ── lna_tmux ── atp
   clk rst_n pd test_mode ── lna_ctrl ── pd_core, pd_test, sel_pad, test_ready
```

## Results

All five analog blocks are drawn, extracted and signed off on their own
(doc/layout.rst). Every figure below runs every block from its extraction,
with the drawn gate and wiring resistance of the core put back, from
`signoff run signoff/lna.toml --only spec` on 90fc506. signoff's own table
labels these rows "met on the schematic" because the benches drive the control
pins through the kit's sg13g2_buf_1 cells, which have no layout here; the
project's five blocks are simulated from their extraction in every run. Least
and greatest are taken over the four locked corners and, for the test rise,
over the 8 fixed-seed mismatch samples at each. The schematic was not rerun
for this design. The model column comes from the Verilog-A model
(doc/model.rst), fitted to the extracted blocks at each corner by the bench
`model` (`signoff sim signoff/lna.toml model` on 703da2d). The IIP3 row is met
from the model alone, at 6.5 GHz, and model_s21 holds the model to the
extracted transistors. The logic's rows come from the ctrl bench (`signoff sim
signoff/lna.toml ctrl` on 1de5887) and from the routed logic of the stock
flow (`signoff sim signoff/lna.toml flow` on c72b596). Every other row is met
on the extracted blocks. Every row of the specification is met, and the one
row still open is the project's own buffer gain in `signoff/lna_buf.toml`
(Blocks and faults, below). The
model's records against frequency and input power are in doc/records, with
its P1dB and its IIP3 away from 6.5 GHz off the transistors by up to 2 and
3 dB (doc/model.rst).

| Row | Limit | Extracted typ | Least, greatest over corners | Model typ; least, greatest | Run |
|---|---|---|---|---|---|
| S21 at 6.5 GHz | >= 12 dB | 14.61 dB | 13.59 (slow_hot), 15.12 (fast_cold) | 14.54 dB; 13.50 (slow_hot), 15.04 (fast_cold) | rf; model |
| NF at 6.5 GHz, 290 K source | <= 4.0 dB | 2.07 dB | 1.60 (fast_cold), 2.60 (slow_hot) | 1.91 dB; 1.49 (fast_cold), 2.40 (slow_hot) | rf; model |
| Model S21 against the extracted transistors | <= 0.5 dB | | | 0.07 dB; 0.07 (typ), 0.15 (slow_cold) | model |
| IIP3 at 6.5 GHz, two tones (stretch) | >= -10 dBm | | | -7.27 dBm; -9.19 (fast_cold), -5.12 (slow_cold) | model |
| S11, 6.25 to 6.75 GHz | <= -8 dB | -11.38 dB | -12.72 (slow_hot), -9.92 (fast_cold) | | rf |
| Rollett K, 0.1 to 20 GHz | > 1 | 2.51 | 2.38 (fast_cold), 2.76 (slow_cold) | | rf |
| abs(delta), 0.1 to 20 GHz | < 1 | 0.9931 | 0.9927 (fast_cold), 0.9940 (slow_cold) | | rf |
| Test pad rise, -40 to -30 dBm, 8 mismatch samples | >= 4 mV | 17.8 to 21.5 mV | 9.75 (slow_hot, sample 6), 34.2 (fast_cold, sample 7) | | testpath |
| Test pad offset, no tone, no mismatch (project row) | -5 to 5 mV | -0.0004 mV | -0.0007 (slow_hot), 0.0000 (slow_cold) | | testpath |
| Supply power, receive mode | <= 12 mW | 6.12 mW | typ only | | power |
| Gain of the whole circuit, logic acting | >= 12 dB | 14.49 dB | 13.42 (slow_hot), 15.06 (fast_cold) | | top_rx |
| Pad rise of the whole circuit, read at test_ready | >= 4 mV | 19.4 mV | 10.8 (slow_hot), 31.5 (fast_cold) | | top_test |
| Pad error at test_ready (project row) | <= 0.4 mV | 0.011 mV | 0.0008 (slow_hot), 0.013 (fast_cold) mV | | top_test |
| Core current within 5 % after pd release | <= 1000 ns | 222 ns | 167 (fast_cold), 328 (slow_cold) | | startup |
| Core current within 5 % after a 10 us ramp | <= 1000 ns | 0 ns | 0, 0 (every corner) | | startup |
| NF at typ (stretch) | <= 3.0 dB | 2.07 dB | typ only | | rf |
| Logic bench mismatches against its reference model | 0 | 0 | RTL and gate netlist, no transistor corner | | ctrl |
| Outputs unknown after reset, Icarus | 0 | 0 | RTL and gate netlist, no transistor corner | | ctrl |
| Setup slack of the routed logic, 5% derate | >= 0 | | 0.454 ns (slow), 1.595 ns (fast) | | flow |
| Hold slack of the routed logic, 5% derate | >= 0 | | 0.117 ns (fast), 0.354 ns (slow) | | flow |
| Routing and antenna violations of the logic | 0 | | 0 | | flow |

The no-tone offset with mismatch is recorded, not held to a row. The 8
samples of the same run spread it as follows. The rise holds in every one of
those samples, so lna_tmux passes every pad level that they reach.

| Corner | Least offset | Greatest offset |
|---|---|---|
| typ | -29.1 mV (sample 8) | 18.8 mV (sample 6) |
| slow_hot | -25.1 mV (sample 8) | 15.7 mV (sample 3) |
| slow_cold | -32.6 mV (sample 8) | 21.1 mV (sample 3) |
| fast_cold | -35.1 mV (sample 8) | 23.5 mV (sample 6) |

### Both device forms of the extracted core

Extraction gives one device a finger, where the RF card adds 40 nm to the
capacitance length and keeps its gate and substrate terms once a device.
`scripts/regroup_fingers.py` regroups the extracted fingers into the drawn
units (M1 as 20 devices of ng = 4, M2 as 10 of ng = 5, with their diffusion
areas), and Lg and Ld (2.390 and 2.720 nH) are centred between the two forms
(doc/crossings.rst). The extracted form is the run above, with the kept
crossing (ss, 85 C, 1.08 V, bcs passives) from `signoff run
signoff/crossings.toml`. The regrouped form is `signoff run
signoff/lna_regrouped.toml`, both on 7be4df9, whose circuits equal 90fc506's.
Both end SIGNOFF PASS.

| Corner | Form | S21 (dB) | NF (dB) | S11 (dB) | K | abs(delta) | K, test mode | M1 gate share | M2 gate share |
|---|---|---|---|---|---|---|---|---|---|
| typ | extracted | 14.61 | 2.068 | -11.38 | 2.51 | 0.9931 | 2.36 | 0.034 | 0.0066 |
| typ | regrouped | 15.59 | 2.012 | -11.76 | 2.03 | 0.9930 | 1.96 | 0.036 | 0.0091 |
| slow_hot | extracted | 13.59 | 2.601 | -12.72 | 2.74 | 0.9935 | 2.62 | 0.032 | 0.0072 |
| slow_hot | regrouped | 14.49 | 2.513 | -12.89 | 2.23 | 0.9934 | 2.17 | 0.035 | 0.0096 |
| slow_cold | extracted | 14.15 | 1.799 | -11.78 | 2.76 | 0.9940 | 2.58 | 0.033 | 0.0075 |
| slow_cold | regrouped | 15.17 | 1.714 | -12.63 | 2.20 | 0.9938 | 2.10 | 0.035 | 0.0101 |
| fast_cold | extracted | 15.12 | 1.597 | -9.92 | 2.38 | 0.9927 | 2.20 | 0.035 | 0.0064 |
| fast_cold | regrouped | 16.28 | 1.550 | -10.47 | 1.91 | 0.9925 | 1.82 | 0.037 | 0.0088 |
| ss, 85 C, 1.08 V, bcs | extracted | 13.78 | 2.546 | -10.62 | 2.61 | 0.9923 | 2.47 | 0.033 | 0.0077 |
| ss, 85 C, 1.08 V, bcs | regrouped | 14.91 | 2.446 | -9.81 | 2.14 | 0.9920 | 2.08 | 0.035 | 0.0096 |

The budget targets hold on both forms: S21 of 13.59 dB or more and NF of
2.60 dB or less at slow_hot, S11 of -9.81 dB or better at every locked corner
and at the crossing, and a least test rise of 9.75 mV against the 8 mV aimed
at. The S21 target at slow_hot is met by 0.09 dB only, because the two forms
pull Lg in opposite directions (the extracted form is worst at fast_cold and
the regrouped form at the crossing). The gate shares are M1's and M2's own
gate resistance, the RF card's term and the drawn wiring together, as shares
of the output noise. The regrouped form's receive-mode operating point at
slow_cold needs rshunt = 1e12 in its configuration, without which every node
read NaN.

### Test path

The detector is a diode-connected NMOS whose gate returns to its own drain
through 10 kohm, with the buffer's swing coupled into the gate. An identical
replica runs at the same 20 uA with no signal. Each diode drives a copy of
twelve units into a branch of its own, and the output and rest branches are
alike (the same PMOS source and the same divider to vdd/5), so with no tone
out equals the rest node and every pair sits at equal Vds. The offset without
mismatch is therefore under 1 uV, and the copy ratio multiplies the signal and
the pair's mismatch alike. At typ the detector draws 0.59 mA in test mode
against 0.42 mA before, from a DC operating point of the block's schematic
that no committed bench repeats. Its own configuration holds its rise, its
offset and a settling of 17 to 19 ns on its extraction.

### Bias

The reference's cascodes take their gate from a bias of their own, and the
M2 replica's level shift follows the supply, so every reference device and
m2r keep at least 58 mV over Vdsat at the four locked corners and at ff,
85 C, 1.08 V (bias_dc in `signoff run signoff/lna_bias.toml` on 90fc506, from
the extracted block). gm of M1,
measured on the M1 array at its operating point with every block extracted
(`signoff sim benches/gm_m1.toml gm_m1` on 90fc506), is 38.89 mS at typ,
33.43 mS at slow_hot, 34.51 mS at slow_cold, 44.82 mS at fast_cold and
37.99 mS at ff, 85 C, 1.08 V. Its spread, +15.2 / -14.0 %, is smaller than
before (+16.7 / -14.7 %) but still over the +13 / -11 % budget, and the bias
draws 0.781 mA at fast_cold against 0.6 mA. Both budgets stand in
`signoff/pending`. With mismatch the margins are not held to a row, and the
least of 8 samples is 9 mV (xmxb at slow_hot), still in saturation.

### Blocks and faults

Each drawn block has an analog configuration of its own with its rows on a
short bench of the block alone. lna_core, lna_bias, lna_det and lna_tmux end
SIGNOFF PASS. lna_buf passes DRC, LVS and extraction, but its gain of 0.586 at
slow_hot misses its 0.61 row after three recorded attempts, and the row is in
`signoff/pending` and carries the three records as out of reach
(doc/attempts); the detector carries the margin instead. The planted layout
fault, the replica's drain fingers lifted onto the detector's net
(`tests/faults/det_strap_slip.patch`), is caught by lna_det's LVS, and the
fault that removes the reference's start-up device is caught by
`signoff/lna.toml` (startup_pd reads 1e6 ns). The circuit fault that the
model must see wires the pad and both ESD diodes to the core side of Lg
(`tests/faults/pad_on_core_input.patch`). It lowers the transistors' S21 by
2.2 to 2.6 dB while the block-fitted model does not move, and model_s21 reads
2.03 to 2.25 dB at the four locked corners (`signoff run signoff/lna.toml
--only faults` on 703da2d's tree). The logic fault wires the break-before-make
chain of the power-down the wrong way round, so that pd raises pd_test before
the pad is isolated (`tests/faults/ctrl_pad_after_detector.patch`). On a
patched copy after `make ctrl`, `python3 benches/ctrl.py` reads failures = 189
(95 on the RTL, 94 on the gate netlist) against 0 on the clean copy, on
1de5887. The fault was not run through signoff's own fault run.

| lna_core | lna_bias | lna_buf | lna_det | lna_tmux |
|---|---|---|---|---|
| ![lna_core](doc/lna_core.png) | ![lna_bias](doc/lna_bias.png) | ![lna_buf](doc/lna_buf.png) | ![lna_det](doc/lna_det.png) | ![lna_tmux](doc/lna_tmux.png) |

### Control logic

lna_ctrl synthesises to 80 kit cells, 20 of them sg13g2_dfrbpq_1 flops on
one asynchronous clear made of pd and rst_n (`make ctrl` on a2cd7b7). The ctrl
bench runs the logic bench and the reset test in Icarus on the RTL and on the
gate netlist. It needs no transistor corner and runs once.

| Row | Limit | RTL | Gate netlist | Checks on each |
|---|---|---|---|---|
| Logic bench failures (ctrl_bench) | 0 | 0 | 0 | 15253 |
| Unknown outputs after reset (ctrl_reset) | 0 | 0 | 0 | 14400 |

The logic bench compares every output with a reference model of the
sequence at every falling clock edge and after every asynchronous event. pd
is raised in each of the seven states of the sequence with the clock running,
stopped low and stopped high, and released again before the clock restarts.
test_mode is held high through reset and through power-down, and 600 steps of
random inputs follow from a fixed seed. Every instant at which pd_test is high
while sel_pad or test_ready is not low counts as a failure. The reset test
starts 36 copies of the logic from unknown flops, over pd, test_mode, three
clock states and three ways of applying reset. Both figures are from
`signoff sim signoff/lna.toml ctrl --corner typ` on 1de5887.

The three benches of the whole circuit were run again at typ on a2cd7b7 with
`signoff sim signoff/lna.toml BENCH --corner typ`, every block extracted. The
new gate netlist runs in Icarus in top_rx and top_test and as kit cells at
transistor level in power. No other corner was run after the change.

| Bench | Figure | Before the change (90fc506) | a2cd7b7 |
|---|---|---|---|
| top_rx | gain_db | 14.49 | 14.488 |
| top_test | pad_rise_mv | 19.4 | 19.431 |
| top_test | ready_error_mv | 0.011 | 0.0113 |
| power | power_mw | 6.12 | 6.1236 |

### Control logic flow

`make flow` runs the kit's stock OpenROAD flow (ORFS in `$FLOW_HOME`) on
lna_ctrl with the design configuration and SDC in `flow/lna_ctrl`, on one core
and with all its work in build/flow. Synthesis is the flow's own, from
`rtl/lna_ctrl.sv` through read_slang. The flow repairs the slow (1.08 V,
125 C) and fast (1.32 V, -40 C) Liberty corners together, with a hold margin
of 0.1 ns, and routes the block on a 108 um square die. After routing, the
final database is timed in OpenROAD once for each corner, with the project's
SDC, its 5% early and late derate and the flow's OpenRCX extraction. The
slacks include recovery and removal. The violations are the detailed router's
DRC count plus the antenna checker's count on the routed layout. The flow's
`make lvs` fails as installed, so the flow stops at its finish stage and LVS
of the logic is not run. The same script is the bench `flow` of
`signoff/lna.toml`, and the figures below come from `signoff sim
signoff/lna.toml flow --corner typ` on the merge of the asynchronous
power-down (e552ccc with the timing script's clear arcs enabled, committed
next), from the routed layout of that RTL.

| Figure | Slow | Fast | Limit |
|---|---|---|---|
| Worst setup slack | 0.454 ns | 1.595 ns | >= 0 |
| Worst hold slack | 0.354 ns | 0.117 ns | >= 0 |

The routed layout has no routing DRC or antenna violation (violations = 0,
with a limit of 0).

The SDC times clk at 38.4 MHz (26.04 ns). rst_n, pd and test_mode have input
delays of 1.0 to 5.2 ns against clk, and the outputs have output delays of 0
to 5.2 ns. pd and test_mode come from a host that clk does not time, but they
are timed against it, so that the recovery and removal of every asynchronous
pin that pd or rst_n reaches are checked. Every path from pd to an output is
held by a set_max_delay to half a cycle (13.02 ns, the external delays
included), because a host may stop clk as soon as pd rises. No path is false.
pd reaches every output through the clear-to-Q arcs of the flops, which
OpenSTA leaves out by default, so the timing script enables them. The worst
setup slack at both corners is that bound, from pd to pd_test.

One run takes 76 s of CPU time (user and system, `/usr/bin/time make flow` on
6ecd768) and 72 s of wall time, and the bench has 4 minutes.

### Open

- The core current settles within 328 ns at slow_cold, under the 1000 ns row
  but over the 300 ns aimed at, because the searched R2 of 16.23 kohm lengthens
  the R2 Cin time constant.
- The gm/ID tables carry ten times the current of M3 as the core current
  (4.68 mA at typ), while the M1 array runs at 4.41 mA in lna_rf. The Q = 10
  loss of Ls is a series resistor that carries the DC current too and lifts
  the source by 5.9 mV, which the tables leave out. The find stays in
  `signoff/pending`, because taking the drop into the tables would move the
  search and the drawn core.
- abs(delta) sits near 1 at 0.1 GHz, where both ports see the DC blocks and
  reflect almost fully, so that row has little margin.

`make crossings` runs rf over all 24 combinations of process, temperature,
supply and passives on the schematic and on the finger-split copy, and startup
and testpath at five named crossings (doc/crossings.rst). Its last run is on
339b6f6, before the detector, the bias and the core were changed, and it was
not rerun for this design. The CI run signs off `signoff/crossings.toml`,
which holds the rf and startup rows at ss, 85 C, 1.08 V with bcs passives, a
crossing that no locked corner covers, now on the extracted blocks.

## CI time by stage

| Stage | Every block extracted, clean clone on 339b6f6 | Every block extracted, both core forms, clean clone on 7be4df9 | The same, clean clone on bae0ea5 | With the model bench and its fault, clean clone on 85bd78a | With the logic's bench, flow and fault, clean clone on 82fe909 |
|---|---|---|---|---|---|
| install | 3 s | 1 s | 3 s | 3 s | 2 s |
| build (tables, buffer characterisation, logic, model, layouts, extraction, the core's second form) | 199 s | 184 s | 376 s | 227 s | 225 s |
| check (pytest, rules, and signoff run of every configuration with its fault reruns) | 796 s | 691 s | 1197 s | 885 s | 973 s |
| whole run on 8 cores | 998 s (16.6 min) | 876 s (14.6 min) | 1576 s (26.3 min) | 1115 s (18.6 min) | 1200 s (20.0 min) |

In the run on 7be4df9, pytest took 51 s, the spec of lna.toml 520 s and its
fault rerun 16 s. The spec of crossings.toml, now on the extracted blocks,
took 14 s, lna_regrouped.toml 24 s, and each block's configuration under a
minute. The run on bae0ea5 simulates the same circuits (its one change is a
script whose output is byte for byte the same), yet every stage took longer,
pytest 103 s and the spec of lna.toml 887 s. No other process of ours was
running, so we read it as a slower machine, and it leaves under 4 minutes of
the 30 minutes aimed at. In the run on 85bd78a, which adds the model bench at
four corners and its fault, pytest took 64 s, the spec of lna.toml 632 s and
its two fault reruns 62 s. In the run on 82fe909 every configuration but
lna_buf ended SIGNOFF PASS, lna.toml with all 23 of its rows, the spec in
660 s and its three fault reruns in 124 s, and lna_buf ended SIGNOFF OPEN on
its buffer gain alone, recorded as out of reach. The schematic-only and two-block columns of earlier runs are in the
history of this file.

## Use

```
make            # tables, logic netlist, then every bench at typ
make check      # pytest, then signoff run on each configuration in signoff/
make sizing     # reruns the firefly search and rewrites sizing/lna_sizes.json
make fingers    # types out spice/lna_core_fingers.sp from spice/lna_core.sp
make layout     # draws the five blocks into build/layout (never committed)
make extracted  # extracts them with signoff, puts M2's gate resistance back, joins equal fingers by m,
                # and regroups the core's fingers into its drawn units
make rules      # LU.b and the wide-metal spacing on every layout
make wiring     # rewrites spice/lna_core_wiring.sp, the drawn gate and wiring resistance
make plots      # redraws the five layout pictures in doc/ from the GDS, and the datasheet's curves from doc/records
make crossings  # rf, startup and testpath at the crossings, outside CI (JOBS=N)
make model      # compiles model/lna.va into build/model/lna.osdi
make records    # the model's long records into doc/records, outside CI (JOBS=N)
make flow       # the stock OpenROAD flow of lna_ctrl in build/flow, its slacks and violations (no LVS)
make datasheet-records  # the datasheet's curves into doc/records, every block extracted, outside CI (JOBS=N)
```

`sizing/lna_sizes.json` is rebuilt byte for byte from the tables with its fixed
seed, and a test checks that. The tables hold the kit's devices at every corner
in both forms (the schematic's multi-finger cards and one device per finger
with pre_layout = 0), the RF pin's ESD diodes, the core current that lna_bias
gives, and the test buffer's input admittance in both states. CI runs
`.ci/run`, which installs the Python packages, builds everything and calls
`make check`.

## Tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means every failure is listed in `signoff/pending` |
| ngspice 45 with XSPICE and d_cosim | every bench, the gm/ID and buffer characterisers and the reduction tests |
| Icarus Verilog 13 (with libvvp) | the logic bench, the reset test and the sequence test, and the gate netlist inside top_rx and top_test |
| Yosys with read_slang | synthesis of `rtl/lna_ctrl.sv` to kit cells |
| OpenROAD with ORFS | the stock flow of lna_ctrl and its timing at the slow and fast corners; the flow's `make lvs` fails as installed and is not run |
| OpenVAF | compiles the Verilog-A model for ngspice |
| Python 3.11 with numpy, scipy, scikit-rf, matplotlib, pytest | pinned in `requirements.txt` |
| IHP SG13G2 kit under `$PDK_ROOT` | devices, corners, ESD diodes, standard cells and the extraction figures behind the floorplan |

gdstk and the KLayout Python module draw the layouts, and signoff runs
KLayout, Magic and Netgen on them.

## Ports of lna_top

| Port | Dir | Description |
|---|---|---|
| rfin | in | RF input pin from a 50 ohm source, with the pad and the kit's ESD diodes, DC-blocked inside lna_core |
| rfout | out | RF output to the mixer (150 fF) and the 50 ohm port, DC-blocked; the test buffer taps it |
| atp | inout | analog test pad, shared with other macros, isolated unless test_ready is high |
| clk | in | 38.4 MHz reference clock of the control logic |
| rst_n | in | asynchronous reset, active low; everything is powered down and the pad isolated |
| pd | in | power-down request, active high. It acts without clk, and clk may stop while pd is high |
| test_mode | in | test-mode request, active high |
| test_ready | out | the detector has settled and the pad has settled onto it |
| vdd, vss | supply | 1.08 to 1.32 V, held at AC ground at the macro by the host's decoupling (datasheet, Application conditions) |

pd and rst_n clear every register of lna_ctrl at once, without the clock.
pd_core rises and sel_pad and test_ready fall, and pd_test rises just after
them, because the clear of its flop waits for sel_pad and test_ready to be
low. The shared pad is therefore isolated before the detector powers down.
Releasing pd while clk is stopped brings no old output back, since every
register holds its cleared value until the clock runs.

The release of pd, and test_mode, pass a two-flop synchroniser. After pd_core
falls, a wake count of 16 cycles lets the bias start before a test request is
served. In test mode pd_test falls, sel_pad rises 8 cycles later, and
test_ready rises 16 cycles after that. On test exit sel_pad and test_ready
fall first and pd_test rises one cycle later. The counts are parameters of
`rtl/lna_ctrl.sv`.

## Benches

| Bench | Simulates | Prints | CPU at slow_cold, schematic | CPU at slow_cold, finger-split core | CPU at slow_cold, every block extracted |
|---|---|---|---|---|---|
| rf | lna_rf, AC from each port and .noise, receive and test mode | s21_db s11_db s22_db s12_db k_min delta_max nf_db s21_test_db, noise shares | 4 s | 16 s | 14 s |
| testpath | lna_rf in test mode, -40 then -30 dBm tone | rise_mv offset_mv | 54 s a sample | 148 s a sample | 44 s a sample |
| power | lna_top with the logic as kit cells at transistor level, receive mode | power_mw | 389 s | 410 s | 523 s |
| startup | lna_rf, pd release and a 10 us supply ramp against a forced start through a kit device | core_ma pd_settle_ns ramp_settle_ns | 15 s | 48 s | 17 s |
| top_rx | lna_top from reset and wake into receive, logic in Icarus through d_cosim | gain_db | 97 s | 295 s | 85 s |
| top_test | lna_top from receive into test mode, tone from just before pd_test falls, pad read at test_ready | pad_rise_mv ready_error_mv | 376 s | 1160 s | 377 s |
| model | the blocks alone, a fit of model/lna.va to them, the model, and lna_rf at 6.5 GHz | s21_err_db iip3_dbm, and the fit's figures | | | 69 s (on c2b616b) |
| ctrl | lna_ctrl in Icarus, RTL and gate netlist: the logic bench against its reference model and the reset test | failures reset_unknown | | | about 1 s, no corner |

The CPU times are user and system time of one ngspice run at slow_cold, taken
with `/usr/bin/time` around `signoff sim`. The schematic and finger-split
columns were taken before the last resizes of the core and test path, which
changed no device count in the core. The extracted column runs all five drawn
blocks from their extraction with equal parallel fingers joined by m, on
a4b28c6; its rf figure includes the transient fallback of the slow_cold
operating point. Each bench's `minutes` in `signoff/lna.toml` is at least
twice its extracted time, so power has 18. The CPU times were not taken again
after the detector, the bias and the core changed on 90fc506, whose spec run
finished every bench within its minutes.

S-parameters, Rollett K, delta and the noise figure are reduced from the raw
files by `lna/rfnet.py`. The noise factor is F = 1 + N_added / N_source, with the
source noise taken at 290 K and the bench temperature read from the run. The
reduction is tested on a matched 6 dB attenuator at -40, 27 and 85 C (5.31,
6.11 and 6.70 dB), on an asymmetric two-port in both port orders and on
garbled raw files.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | the five leaf blocks, lna_rf and lna_top, hand-written; `lna_core_fingers.sp`, typed out by `scripts/finger_split.py` |
| rtl/ | lna_ctrl in SystemVerilog |
| flow/ | the design configuration, SDC, tracks and slack script of lna_ctrl for the stock OpenROAD flow |
| model/ | the Verilog-A model of the LNA |
| benches/ | ngspice decks, the rf reduction, the d_cosim wrapper, the model's fitting bench with its decks in benches/model, gm_m1 with its configuration for the gm spread, the logic bench and reset test of lna_ctrl with their runner `ctrl.py`, and sweep and release with the datasheet's configuration |
| lna/ | gm/ID and buffer characterisers, the core's unit counts, the kit's GDS layers, floorplan, two-port, firefly search, RF reduction and the layout rule script |
| sizing/ | the search result, generated by `python3 -m lna.search` |
| scripts/ | synthesis, the gate netlist writer, the Icarus copy of the kit cells, the finger split, the M2 gate split, the finger merge and regrouping, the runners of the crossings, of the model's records and of the datasheet's records, the plotters of the layouts and of the datasheet's curves, and the flow script of the logic |
| signoff/ | configurations (lna.toml, crossings.toml, lna_regrouped.toml and one for each drawn block), the locked limits and the pending list |
| layout/ | the kit's PCells in gdstk, finger rows, and the five drawn blocks (the core with its wiring resistance) |
| tests/ | pytest, with the project's own test inputs in tests/cases and the planted faults in tests/faults |
| doc/ | datasheet, floorplan, layout, crossings, model, design review and design failures, the layout pictures and the datasheet's curves, and the records of the model and of the datasheet in doc/records |
