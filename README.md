# longrange-lna

A 6.5 GHz receive low-noise amplifier for the UWB ranging radio of a wireless
microcontroller. It is a hard macro on IHP SG13G2, built from sg13_lv devices
alone, for 1.08 to 1.32 V and -40 to 85 C. A production test path of its own
turns the gain that the mixer sees into a DC level on the shared analog test
pad, so that a low-gain part is caught at the LNA and not blamed on the mixer.

The core is an inductively source-degenerated cascode whose sizes come from a
firefly search over gm/ID tables characterised in ngspice (Babasafari, Yargholi
and Mostafavi, "Optimal Design of a 6.5GHz Low Noise and High Gain CMOS Low
Noise Amplifier By Single Objective Firefly Algorithm"). The search minimises the
noise figure at a core current of 4.5 mA with S11, S22, S12 and stability as
penalties. Its two-port carries the RF pin, the floorplan's wires, the test
buffer's input at rfout, and the one-device-per-finger form that extraction
gives, on which S11 is centred too. The result is committed in
`sizing/lna_sizes.json`.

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

Every figure below is from the schematic with the RF pin, the test tap at
rfout and the floorplan's wire loads, and with Lg and Ld as the search sized
them (2.417 and 2.844 nH). The behavioural model does not exist yet. Least
and greatest are taken over the four locked corners and, for the test rise,
over the 8 fixed-seed mismatch samples at each.

lna_core has since been drawn (`layout/lna_core.py`, `doc/lna_core.png`) and
signs off on its own (`signoff/lna_core.toml`), and `signoff/lna.toml` now
simulates its extracted netlist. Lg and Ld in lna_rf were re-centred on it to
2.272 and 2.645 nH. With them, the extracted rf bench reads S21 of 15.13 and
14.10 dB, S11 of -11.68 and -12.69 dB and NF of 1.85 and 2.35 dB at typ and
slow_hot, before the drawn gate and wiring resistance of
`spice/lna_core_wiring.sp` is added. The table has not been rerun since.

| Row | Limit | typ | Least | Greatest | Run |
|---|---|---|---|---|---|
| S21 at 6.5 GHz | >= 12 dB | 15.15 dB | 14.14 dB (slow_hot) | 15.76 dB (fast_cold) | rf |
| NF at 6.5 GHz, 290 K source | <= 4.0 dB | 2.06 dB | 1.58 dB (fast_cold) | 2.57 dB (slow_hot) | rf |
| S11, 6.25 to 6.75 GHz | <= -8 dB | -15.18 dB | -18.20 dB (slow_hot) | -12.72 dB (fast_cold) | rf |
| Rollett K, 0.1 to 20 GHz | > 1 | 2.84 | 2.63 (fast_cold) | 3.49 (slow_cold) | rf |
| abs(delta), 0.1 to 20 GHz | < 1 | 0.9930 | 0.9926 (fast_cold) | 0.9939 (slow_cold) | rf |
| Test pad rise, -40 to -30 dBm, 8 mismatch samples | >= 4 mV | 18.1 to 25.1 mV | 9.55 mV (slow_hot, sample 4) | 41.3 mV (fast_cold, sample 8) | testpath |
| Supply power, receive mode | <= 12 mW | 6.01 mW | typ only | typ only | power |
| Gain of the whole circuit, logic acting | >= 12 dB | 15.05 dB | 14.02 dB (slow_hot) | 15.70 dB (fast_cold) | top_rx |
| Pad rise of the whole circuit, read at test_ready | >= 4 mV | 22.0 mV | 11.7 mV (slow_hot) | 37.0 mV (fast_cold) | top_test |
| Pad error at test_ready (project row) | <= 0.4 mV | 0.005 mV | 0.0002 mV (fast_cold) | 0.032 mV (slow_cold) | top_test |
| Core current within 5 % after pd release | <= 1000 ns | 156 ns | 156 ns (typ) | 242 ns (slow_hot) | startup |
| Core current within 5 % after a 10 us ramp | <= 1000 ns | 0 ns | 0 ns | 0 ns (every corner) | startup |
| NF at typ (stretch) | <= 3.0 dB | 2.06 dB | typ only | typ only | rf |

| Corner | Process | Supply | Temperature | Passives (rppd, MIM) |
|---|---|---|---|---|
| typ | tt | 1.20 V | 25 C | typical |
| slow_hot | ss | 1.08 V | 85 C | wcs |
| slow_cold | ss | 1.08 V | -40 C | wcs |
| fast_cold | ff | 1.32 V | -40 C | bcs |

Every figure in the table comes from one run of `.ci/run` on a clean clone
(`signoff run signoff/lna.toml`, ending SIGNOFF OPEN in 17 minutes on 8 cores).
The model rows (model_s21, iip3), the logic's bench and reset test, and the
flow's slack and violation rows have no bench yet and stand in
`signoff/pending` with every other part not built. abs(delta) sits near 1 at
0.1 GHz, where both ports see the DC blocks and reflect almost fully, so that
row has little margin.

The same CI run signs off `signoff/crossings.toml` (SIGNOFF PASS), which holds
the rf and startup rows at ss, 85 C, 1.08 V with bcs passives, a crossing that
no locked corner covers, and catches the planted fault that removes the
reference's start-up device (startup_pd reads 1e6 ns). `make crossings` runs
rf over all 24 combinations of process, temperature, supply and passives on
the schematic and on the finger-split core, and startup and testpath at five
named crossings; doc/crossings.rst has its figures. Over the grid the worst S11
is -12.36 dB on the schematic and -10.89 dB on the finger-split core, the
worst S21 14.00 dB (ff, 85 C, 1.08 V, wcs), and the least test rise 9.82 mV
(ss, 85 C, 1.08 V, bcs). A copy of the core with Cout 30 % small lowers the
least test rise at typ from 18.1 to 12.4 mV, so a weak output match reads low
on the pad.

The finger-split copy of lna_core (`spice/lna_core_fingers.sp`) stands for the
extracted core: one device per finger with pre_layout = 0 and the floorplan's
gate wiring. On it, rf reads S21 of 16.33 and 15.65 dB and S11 of -12.49 and
-12.27 dB at typ and slow_hot (`signoff sim signoff/lna.toml rf --corner typ -D
core=spice/lna_core_fingers.sp`). Its noise figure, 1.83 and 2.29 dB, reads
better than the schematic's because each finger's gate resistance is in
parallel with the others; the drawn gate resistance is to be added for the
extracted runs.

## CI time by stage

| Stage | Schematic, measured | Finger-split core, projected |
|---|---|---|
| install | 2 s | 2 s |
| build (tables, buffer characterisation, logic) | 206 s | 206 s |
| pytest | 52 s | 52 s |
| signoff run of crossings.toml | 15 s | about 50 s |
| signoff run of lna.toml, with the fault rerun | 762 s | about 1600 s |
| total | 1038 s | about 1910 s |

The schematic column is the clean-clone run above. The finger-split column
scales each bench by its measured slow_cold CPU ratio in the bench table below
and packs the runs on 8 cores, longest first, with no allowance for contention.
The drawn design would then take about 32 minutes, past the 30-minute aim of
CI and well inside its 120-minute limit. That is listed in `signoff/pending`.

## Use

```
make            # tables, logic netlist, then every bench at typ
make check      # pytest, then signoff run on each configuration in signoff/
make sizing     # reruns the firefly search and rewrites sizing/lna_sizes.json
make fingers    # types out spice/lna_core_fingers.sp from spice/lna_core.sp
make layout     # draws build/layout/lna_core.gds (never committed)
make wiring     # rewrites spice/lna_core_wiring.sp, the drawn gate and wiring resistance
make plots      # redraws doc/lna_core.png from the GDS
make crossings  # rf, startup and testpath at the crossings, outside CI (JOBS=N)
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
| Icarus Verilog 13 (with libvvp) | the logic's sequence test and the gate netlist inside top_rx and top_test |
| Yosys with read_slang | synthesis of `rtl/lna_ctrl.sv` to kit cells |
| Python 3.11 with numpy, scikit-rf, matplotlib, pytest | pinned in `requirements.txt` |
| IHP SG13G2 kit under `$PDK_ROOT` | devices, corners, ESD diodes, standard cells and the extraction figures behind the floorplan |

gdstk and the KLayout Python module draw the layouts, and signoff runs
KLayout, Magic and Netgen on them. OpenVAF and OpenROAD will be needed for the
model and the logic's flow, which are not built yet.

## Ports of lna_top

| Port | Dir | Description |
|---|---|---|
| rfin | in | RF input pin from a 50 ohm source, with the pad and the kit's ESD diodes, DC-blocked inside lna_core |
| rfout | out | RF output to the mixer (150 fF) and the 50 ohm port, DC-blocked; the test buffer taps it |
| atp | inout | analog test pad, shared with other macros, isolated unless test_ready is high |
| clk | in | 38.4 MHz reference clock of the control logic |
| rst_n | in | asynchronous reset, active low; everything is powered down and the pad isolated |
| pd | in | power-down request, active high. clk must run for 4 rising edges after pd rises before it may stop |
| test_mode | in | test-mode request, active high |
| test_ready | out | the detector has settled and the pad has settled onto it |
| vdd, vss | supply | 1.08 to 1.32 V |

pd and test_mode pass a two-flop synchroniser. After pd_core falls, a wake
count of 16 cycles lets the bias start before a test request is served. In
test mode pd_test falls, sel_pad rises 8 cycles later, and test_ready rises 16
cycles after that. On test exit, power-down or reset, sel_pad and test_ready
fall first and pd_test rises one cycle later. The 4 edges after pd are the two
synchroniser flops, the sequencer and that break-before-make step.

## Benches

| Bench | Simulates | Prints | CPU at slow_cold, schematic | CPU at slow_cold, finger-split core |
|---|---|---|---|---|
| rf | lna_rf, AC from each port and .noise, receive and test mode | s21_db s11_db s22_db s12_db k_min delta_max nf_db s21_test_db, noise shares | 4 s | 16 s |
| testpath | lna_rf in test mode, -40 then -30 dBm tone | rise_mv offset_mv | 54 s a sample | 148 s a sample |
| power | lna_top with the logic as kit cells at transistor level, receive mode | power_mw | 389 s | 410 s |
| startup | lna_rf, pd release and a 10 us supply ramp against a forced start through a kit device | core_ma pd_settle_ns ramp_settle_ns | 15 s | 48 s |
| top_rx | lna_top from reset and wake into receive, logic in Icarus through d_cosim | gain_db | 97 s | 295 s |
| top_test | lna_top from receive into test mode, tone from just before pd_test falls, pad read at test_ready | pad_rise_mv ready_error_mv | 376 s | 1160 s |

The CPU times are user and system time of one ngspice run at slow_cold, taken
with `/usr/bin/time` around `signoff sim` on a copy of `signoff/lna.toml` with
longer minutes, once with the schematic and once with
`-D core=spice/lna_core_fingers.sp`. They were taken before the last resize of
the core and the test path, which changed no device count. The finger-split
copy stands for the extracted core (one device per finger, as extraction gives
them), so these are the projections for the drawn core. Each bench's `minutes`
in `signoff/lna.toml` is two to three times its finger-split time, except
top_test, which has 30 minutes, 1.55 times its finger-split time (listed in
`signoff/pending`).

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
| benches/ | ngspice decks, the rf reduction and the d_cosim wrapper |
| lna/ | gm/ID and buffer characterisers, floorplan, two-port, firefly search and RF reduction |
| sizing/ | the search result, generated by `python3 -m lna.search` |
| scripts/ | synthesis, the gate netlist writer, the Icarus copy of the kit cells, the finger split and the crossings runner |
| signoff/ | configurations (lna.toml, crossings.toml), the locked limits and the pending list |
| layout/ | the kit's PCells in gdstk, finger rows and the drawn lna_core with its wiring resistance |
| tests/ | pytest, with the project's own test inputs in tests/cases and the planted faults in tests/faults |
| doc/ | floorplan, crossings, design review and design failures |
