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

All five analog blocks are drawn, extracted and signed off on their own
(doc/layout.rst). The extracted columns run every block from its extraction,
with the drawn gate and wiring resistance of the core in lna_rf, from a run of
`signoff run signoff/lna.toml --only spec` on a4b28c6. The schematic columns are
the same run with every block from its schematic and no drawn resistance, on
cc959cf, whose circuits, benches and configuration equal a4b28c6's. Least and
greatest are taken over the four locked corners and, for the test rise, over
the 8 fixed-seed mismatch samples at each. The behavioural model does not exist
yet.

| Row | Limit | Schematic typ | Schematic least, greatest | Extracted typ | Extracted least, greatest | Run |
|---|---|---|---|---|---|---|
| S21 at 6.5 GHz | >= 12 dB | 14.73 dB | 13.99 (slow_hot), 14.96 (fast_cold) | 14.69 dB | 13.69 (slow_hot), 15.18 (fast_cold) | rf |
| NF at 6.5 GHz, 290 K source | <= 4.0 dB | 2.06 dB | 1.58 (fast_cold), 2.59 (slow_hot) | 2.05 dB | 1.57 (fast_cold), 2.58 (slow_hot) | rf |
| S11, 6.25 to 6.75 GHz | <= -8 dB | -12.68 dB | -13.42 (slow_cold), -12.41 (fast_cold) | -12.34 dB | -13.36 (slow_hot), -11.34 (fast_cold) | rf |
| Rollett K, 0.1 to 20 GHz | > 1 | 2.91 | 2.69 (fast_cold), 3.58 (slow_cold) | 2.55 | 2.42 (fast_cold), 2.83 (slow_cold) | rf |
| abs(delta), 0.1 to 20 GHz | < 1 | 0.9905 | 0.9899 (fast_cold), 0.9915 (slow_cold) | 0.9907 | 0.9902 (fast_cold), 0.9918 (slow_cold) | rf |
| Test pad rise, -40 to -30 dBm, 8 mismatch samples | >= 4 mV | 25.1 to 33.7 mV | 14.2 (slow_hot, sample 1), 51.1 (fast_cold, sample 4) | 17.2 to 23.4 mV | 8.43 (slow_hot, sample 6), 39.1 (fast_cold, sample 5) | testpath |
| Supply power, receive mode | <= 12 mW | 6.16 mW | typ only | 6.09 mW | typ only | power |
| Gain of the whole circuit, logic acting | >= 12 dB | 14.73 dB | 13.95 (slow_hot), 15.01 (fast_cold) | 14.59 dB | 13.55 (slow_hot), 15.14 (fast_cold) | top_rx |
| Pad rise of the whole circuit, read at test_ready | >= 4 mV | 29.6 mV | 16.9 (slow_hot), 44.8 (fast_cold) | 21.0 mV | 10.7 (slow_hot), 35.1 (fast_cold) | top_test |
| Pad error at test_ready (project row) | <= 0.4 mV | 0.0019 mV | 0.0013 (slow_hot), 0.022 (fast_cold) mV | 0.0004 mV | 0.0004 (typ), 0.011 (fast_cold) mV | top_test |
| Core current within 5 % after pd release | <= 1000 ns | 121 ns | 87 (fast_cold), 182 (slow_cold) | 148 ns | 104 (fast_cold), 228 (slow_hot) | startup |
| Core current within 5 % after a 10 us ramp | <= 1000 ns | 0 ns | 0, 0 (every corner) | 0 ns | 0, 0 (every corner) | startup |
| NF at typ (stretch) | <= 3.0 dB | 2.06 dB | typ only | 2.05 dB | typ only | rf |

Every transistor row is met with all five blocks extracted, and the budget
targets hold: S21 of 13.69 dB and NF of 2.58 dB at slow_hot, S11 of -11.34 dB
or better, and a least test rise of 8.43 mV against the 8 mV aimed at. The
drawn buffer and detector each lose about 15 % of the rise to their wiring,
which the detector's output mirror of twelve makes up. In test mode Rollett K
is 2.26 or more with the buffer's gate stopper (2.63 on the schematic).

| Corner | Process | Supply | Temperature | Passives (rppd, MIM) |
|---|---|---|---|---|
| typ | tt | 1.20 V | 25 C | typical |
| slow_hot | ss | 1.08 V | 85 C | wcs |
| slow_cold | ss | 1.08 V | -40 C | wcs |
| fast_cold | ff | 1.32 V | -40 C | bcs |

The specification's S21 row runs without mismatch. With the kit's mismatch on
every device, the first constant-gm reference of single 0.6 um fingers spread
S21 at slow_hot with a sigma of 0.48 dB over 32 schematic samples, and one of
8 extracted samples read 11.66 dB. The reference is now four times larger,
for 0.14 mA more bias current, and the sigma is 0.25 dB on the schematic
(doc/failures.rst). The rise of every sample follows its gain, as a tester
sees it.

Each drawn block has an analog configuration of its own with one or two rows
on a short bench of the block alone. lna_core, lna_bias, lna_det and lna_tmux
end SIGNOFF PASS. lna_buf passes DRC, LVS and extraction, but its gain of 0.586
at slow_hot misses its 0.61 row after three recorded attempts, and the row is
in `signoff/pending`; the detector carries the margin instead. The planted
layout fault, a replica drain strap slipped onto the detector mirror's track
(`tests/faults/det_strap_slip.patch`), is caught by lna_det's LVS.

| lna_core | lna_bias | lna_buf | lna_det | lna_tmux |
|---|---|---|---|---|
| ![lna_core](doc/lna_core.png) | ![lna_bias](doc/lna_bias.png) | ![lna_buf](doc/lna_buf.png) | ![lna_det](doc/lna_det.png) | ![lna_tmux](doc/lna_tmux.png) |

The model rows (model_s21, iip3), the logic's bench and reset test, and the
flow's slack and violation rows have no bench yet and stand in
`signoff/pending` with every other part not built. abs(delta) sits near 1 at
0.1 GHz, where both ports see the DC blocks and reflect almost fully, so that
row has little margin. At slow_cold the receive-mode operating point of rf on
the extracted netlist is reached by ngspice's transient fallback after gmin
and source stepping fail, and signoff notes it; its S21 of 14.30 dB agrees
with the re-centring run on the schematic bias within 0.01 dB.

`make crossings` runs rf over all 24 combinations of process, temperature,
supply and passives on the schematic and on the finger-split copy, and startup
and testpath at five named crossings (doc/crossings.rst). Over the grid the
schematic's worst S11 is -10.84 dB and the finger-split copy's -8.39 dB,
because Lg and Ld are now centred on the drawn core's extraction. The drawn
design itself, run over the same grid with every block extracted, reads S11 of
-11.00 dB or better, S21 of 13.63 dB or more and NF of 2.58 dB or less. The
least test rise at the named crossings is 12.1 mV on the schematic, and a copy
of the core with Cout 30 % small lowers the least rise at typ from 25.1 to
12.5 mV, so a weak output match reads low on the pad. The CI run signs off
`signoff/crossings.toml` on the schematic, which holds the rf and startup rows
at ss, 85 C, 1.08 V with bcs passives, a crossing that no locked corner
covers. The planted fault that removes the reference's start-up device is
caught by `signoff/lna.toml` (startup_pd reads 1e6 ns).

## CI time by stage

| Stage | Schematic, clean clone on 4055c2e | Two blocks extracted, clean clone on 7d1f036 | Every block extracted, clean clone on 339b6f6 |
|---|---|---|---|
| install | 2 s | 2 s | 3 s |
| build (tables, buffer characterisation, logic, layouts, extraction) | 206 s | 125 s | 199 s |
| check (pytest, rules, and signoff run of every configuration with its fault reruns) | not printed | not printed | 796 s |
| whole run on 8 cores | not printed | stopped at its fault check | 998 s (16.6 min) |

In the run on 339b6f6, pytest took 64 s, the spec of lna.toml 620 s and its
fault rerun 27 s. The spec of crossings.toml took 14 s, and each block's
configuration under a minute.

## Use

```
make            # tables, logic netlist, then every bench at typ
make check      # pytest, then signoff run on each configuration in signoff/
make sizing     # reruns the firefly search and rewrites sizing/lna_sizes.json
make fingers    # types out spice/lna_core_fingers.sp from spice/lna_core.sp
make layout     # draws the five blocks into build/layout (never committed)
make extracted  # extracts them with signoff and joins equal parallel fingers by m
make rules      # LU.b and the wide-metal spacing on every layout
make wiring     # rewrites spice/lna_core_wiring.sp, the drawn gate and wiring resistance
make plots      # redraws the five layout pictures in doc/ from the GDS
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

| Bench | Simulates | Prints | CPU at slow_cold, schematic | CPU at slow_cold, finger-split core | CPU at slow_cold, every block extracted |
|---|---|---|---|---|---|
| rf | lna_rf, AC from each port and .noise, receive and test mode | s21_db s11_db s22_db s12_db k_min delta_max nf_db s21_test_db, noise shares | 4 s | 16 s | 14 s |
| testpath | lna_rf in test mode, -40 then -30 dBm tone | rise_mv offset_mv | 54 s a sample | 148 s a sample | 44 s a sample |
| power | lna_top with the logic as kit cells at transistor level, receive mode | power_mw | 389 s | 410 s | 523 s |
| startup | lna_rf, pd release and a 10 us supply ramp against a forced start through a kit device | core_ma pd_settle_ns ramp_settle_ns | 15 s | 48 s | 17 s |
| top_rx | lna_top from reset and wake into receive, logic in Icarus through d_cosim | gain_db | 97 s | 295 s | 85 s |
| top_test | lna_top from receive into test mode, tone from just before pd_test falls, pad read at test_ready | pad_rise_mv ready_error_mv | 376 s | 1160 s | 377 s |

The CPU times are user and system time of one ngspice run at slow_cold, taken
with `/usr/bin/time` around `signoff sim`. The schematic and finger-split
columns were taken before the last resizes of the core and test path, which
changed no device count in the core. The extracted column runs all five drawn
blocks from their extraction with equal parallel fingers joined by m, on
a4b28c6; its rf figure includes the transient fallback of the slow_cold
operating point. Each bench's `minutes` in `signoff/lna.toml` is at least
twice its extracted time, so power has 18.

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
| signoff/ | configurations (lna.toml, crossings.toml and one for each drawn block), the locked limits and the pending list |
| layout/ | the kit's PCells in gdstk, finger rows, and the five drawn blocks (the core with its wiring resistance) |
| tests/ | pytest, with the project's own test inputs in tests/cases and the planted faults in tests/faults |
| doc/ | floorplan, layout, crossings, design review and design failures, and the layout pictures |
