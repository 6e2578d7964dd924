# longrange-lna

A 6.5 GHz receive low-noise amplifier for the UWB ranging radio of a wireless
microcontroller. It is a hard macro on IHP SG13G2, built from sg13_lv devices
alone, for 1.08 to 1.32 V and -40 to 85 C. A production test path of its own
turns the LNA's gain into a DC level on the shared analog test pad, so that a
low-gain part is caught at the LNA and not blamed on the mixer.

The core is an inductively source-degenerated cascode whose sizes come from a
firefly search over gm/ID tables characterised in ngspice (Babasafari, Yargholi
and Mostafavi, "Optimal Design of a 6.5GHz Low Noise and High Gain CMOS Low
Noise Amplifier By Single Objective Firefly Algorithm"). The search minimises the
noise figure at a core current of 4.5 mA with S11, S22, S12 and stability as
penalties, and its result is committed in `sizing/lna_sizes.json`.

```
            Lg (Q 10)          lna_core                 Ld (Q 10) to vdd
 rfin ──────/\/\/──── in ─┤Cin├─ M1 ─ M2 ── drain ──┬──────────┤Cout├── rfout ── 150 fF ∥ 50 Ω
                         R2 │     │ src              │
              gate_bias ────┘     └─ Ls (Q 10) ─ vss │ tap
   lna_bias (constant-gm ref, 1:10 mirror M3) ─ vcas ┘
                                                     lna_buf ── lna_det ── lna_tmux ── atp
   clk rst_n pd test_mode ── lna_ctrl ── pd_core, pd_test, sel_pad, test_ready
```

## Results

Every figure below is from the schematic, with estimated wire loads. No block
is drawn yet, so nothing here is from an extracted layout, and the behavioural
model does not exist yet. Each figure names the run that made it.

| Row | Limit | typ | Worst corner | Run |
|---|---|---|---|---|
| S21 at 6.5 GHz | >= 12 dB | 15.30 dB | 14.22 dB (slow_hot) | rf |
| NF at 6.5 GHz, 290 K source | <= 4.0 dB | 1.87 dB | 2.37 dB (slow_hot) | rf |
| S11, 6.25 to 6.75 GHz | <= -8 dB | -10.47 dB | -10.17 dB (fast_cold) | rf |
| Rollett K, 0.1 to 20 GHz | > 1 | 2.76 | 2.56 (fast_cold) | rf |
| abs(delta), 0.1 to 20 GHz | < 1 | 0.9955 | 0.9958 (slow_hot) | rf |
| Test pad rise, -40 to -30 dBm, 8 mismatch samples | >= 4 mV | 61.5 mV (worst sample) | 26.8 mV (slow_hot, sample 4) | testpath |
| Supply power, receive mode | <= 12 mW | 6.01 mW | typ only | power |
| Gain of the whole circuit, logic acting | >= 12 dB | 15.27 dB | 14.17 dB (slow_hot) | top_rx |
| Pad rise of the whole circuit, read at test_ready | >= 4 mV | 75.9 mV | 33.6 mV (slow_hot) | top_test |
| Pad error at test_ready (project row) | <= 0.4 mV | 0.002 mV | 0.010 mV (slow_cold) | top_test |
| Core current within 5 % after pd release | <= 1000 ns | 156 ns | 208 ns (slow_cold) | startup |
| Core current within 5 % after a 10 us ramp | <= 1000 ns | 0 ns | 0 ns (every corner) | startup |
| NF at typ (stretch) | <= 3.0 dB | 1.87 dB | typ only | rf |

The typ column comes from `signoff sim signoff/lna.toml BENCH --corner typ`
(testpath with its 8 samples). The worst-corner column comes from a whole run of
`.ci/run` on a clean clone (`signoff run signoff/lna.toml` over typ, slow_hot,
slow_cold and fast_cold, ending SIGNOFF OPEN in 13 minutes on 8 cores). abs(delta)
sits near 1 at 0.1 GHz, where both ports see the DC blocks and reflect almost
fully, so that row has little margin. The
model rows (model_s21, iip3), the logic's bench and reset test, and the flow's
slack and violation rows have no bench yet and stand in `signoff/pending`
with every other part not built.

## Use

```
make          # tables, logic netlist, bench inputs, then every bench at typ
make check    # pytest, then signoff run on each configuration in signoff/
```

`make sizing` reruns the firefly search and rewrites `sizing/lna_sizes.json`.
It is rebuilt byte for byte from the tables with its fixed seed, and a test
checks that. CI runs `.ci/run`, which installs the Python packages, builds
everything and calls `make check`.

## Tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means every failure is listed in `signoff/pending` |
| ngspice 45 with XSPICE and d_cosim | every bench, the gm/ID characteriser and the reduction tests |
| Icarus Verilog 13 (with libvvp) | the logic's sequence test and the gate netlist inside top_rx and top_test |
| Yosys with read_slang | synthesis of `rtl/lna_ctrl.sv` to kit cells |
| Python 3.11 with numpy, scikit-rf, matplotlib, pytest | pinned in `requirements.txt` |
| IHP SG13G2 kit under `$PDK_ROOT` | devices, corners and standard cells |

OpenVAF, KLayout, Magic, Netgen and OpenROAD will be needed for the model, the
layouts and the logic's flow, which are not built yet.

## Ports of lna_top

| Port | Dir | Description |
|---|---|---|
| rfin | in | RF input from a 50 ohm source, DC-blocked inside lna_core |
| rfout | out | RF output to the mixer (150 fF) and the 50 ohm port, DC-blocked |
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

| Bench | Simulates | Prints | CPU at typ | CPU at slow_cold |
|---|---|---|---|---|
| rf | lna_rf, AC from each port and .noise, receive and test mode | s21_db s11_db s22_db s12_db k_min delta_max nf_db s21_test_db, noise shares | 4 s | 5 s |
| testpath | lna_rf in test mode, -40 then -30 dBm tone | rise_mv offset_mv | 49 s a sample | 51 s a sample |
| power | lna_top with the logic as kit cells at transistor level, receive mode | power_mw | 132 s | 408 s |
| startup | lna_rf, pd release and a 10 us supply ramp against a forced start | core_ma pd_settle_ns ramp_settle_ns | 15 s | 15 s |
| top_rx | lna_top from reset and wake into receive, logic in Icarus through d_cosim | gain_db | 99 s | 111 s |
| top_test | lna_top from receive into test mode, pad read at test_ready | pad_rise_mv ready_error_mv | 464 s | 480 s |

S-parameters, Rollett K, delta and the noise figure are reduced from the raw
files by `lna/rfnet.py`. The noise factor is F = 1 + N_added / N_source, with the
source noise taken at 290 K and the bench temperature read from the run. The
reduction is tested on a matched 6 dB attenuator at -40, 27 and 85 C (5.31,
6.11 and 6.70 dB), on an asymmetric two-port in both port orders and on
garbled raw files.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | the five leaf blocks, lna_rf and lna_top, hand-written |
| rtl/ | lna_ctrl in SystemVerilog |
| benches/ | ngspice decks, the rf reduction and the d_cosim wrapper |
| lna/ | gm/ID characteriser, two-port, firefly search and RF reduction |
| sizing/ | the search result, generated by `python3 -m lna.search` |
| scripts/ | synthesis, the gate netlist writer and the Icarus copy of the kit cells |
| signoff/ | configuration, the locked limits and the pending list |
| tests/ | pytest, with the project's own test inputs in tests/cases |
| doc/ | design review and design failures |
