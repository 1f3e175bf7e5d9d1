<!-- ------------------------------------------------------------------------------
README.md  romer-sense capacitance-to-voltage readout
------------------------------------------------------------------------------- -->

# romer-sense

romer-sense is a switched-capacitor capacitance-to-voltage readout for a differential MEMS accelerometer, built on SKY130 from 1.8 V devices. It converts ΔC = C1 − C2 into a differential output of ±0.8 V at a full scale of ±25 fF or ±100 fF, sampling at 100 kHz from a 3.2 MHz master clock. A fully differential folded-cascode charge amplifier uses correlated level shifting: the sample phase stores the OTA's offset and flicker noise on the feedback capacitor, the estimate phase charges C_CLS, and the level shift puts C_CLS in series with the output so the finite-gain error falls to about its square. A window comparator ends the estimate of an overloaded conversion, so the output stays inside the rails through a shock and the sample is flagged. A flip-around sample-and-hold holds each result, a beta-multiplier reference biases the channel, and one SystemVerilog sequencer makes every phase. The charge-transfer core is drawn, and every bench of the channel simulates its extraction.

```
 VEXC ──┬──────────────────────────────────────────────┐
        │                                               │      CLK RST_N RANGE
        │   ┌───────────────── ca ─────────────────┐    │          │
 PM  ◄──┴───┤ ctcore (drawn): Cf bank 4:1, C_R,     │    │   ┌──────┴──────┐
 S1  ───────┤ C_CLS, PM drive, switches; ctdrv      │    │   │ seq (SV)    ├─► VALID, OVER
 S2  ───────┤        ▲ OP ON        │ VOUTP VOUTN   │◄───┼───┤ phases      │
            │  ota_fd (FD folded    │               │    │   └──┬───▲───┬─┘
            │  cascode, CMFB)       │   ovd ── OVL ─┼────┼──────┘   │   │
            │  ST ──► ovd (window)  ▼               │◄───┼── ST ────┘   │
            └───────────────────────┼───────────────┘    │   ┌──────────┴──┐
                                    └────────────────────┼──►│ sh: shsw +  ├─► OUTP, OUTN
 bias: beta multiplier, start-up, cascode gates, VCM buffer ─►│ 2 x shbuf   │   (2 pF each)
                                                          │   └─────────────┘
```

## 1. Results

Every figure below comes from the run of CI in a clean clone on commit 5fb5835 (`.ci/run` with an empty HOME), which took 19 min 4 s of wall time on 8 cores and ended SIGNOFF PASS for both `signoff/ctcore.toml` and `signoff/romer.toml`. A second run on commit 054dc6a, after the datasheet's generator was mended, took 16 min 30 s, ended SIGNOFF PASS for both, and gave every figure of spec/values.csv unchanged. The four planted faults were caught in that run: the start-up device tied off by the startup row, the swapped range driver by model_agree (+301.5 to +301.9%), the overloaded period that still tracks by logic_bench (9 failures), and the Cf unit moved to the other side by LVS of the core. Each row gives the worst figure over the four corners (tt 1.8 V 27 C, ss 1.62 V -40 C and 105 C with high R and C, ff 1.98 V 105 C with low R and C). The view is the extraction of the drawn charge-transfer core (capacitance only) with every other cell as its schematic, except where the row says schematic, gates, RTL or model. signoff words every row of the models configuration as met "on the schematic", though the decks of that run hold the core's extraction; the view column gives what was simulated. The noise rows are estimates from .noise in each phase's configuration, because ngspice has no periodic noise analysis. The datasheet, doc/datasheet.rst, gives every row with its minimum, typical and maximum from the same run, and the long sweeps of `make long`.

| Row | Limit | Worst figure | Corner | View | Status |
|---|---|---|---|---|---|
| Whole channel, slope error of both ranges (function_typ, function) | ±3% | −0.74% | ff_hot | core extracted | met |
| Sensitivity error, low range (sens_low) | ±3% | −0.58% | ff_hot | core extracted | met |
| Sensitivity error, high range (sens_high) | ±3% | −0.55% | ff_hot | core extracted | met |
| Charge transfer through the core alone, both ranges (core_sens) | ±3% | −0.99% | ss_cold | core extracted | met |
| Nonlinearity, low range (inl_low) | 0.5% FS | 0.13% FS | ss_cold | core extracted | met |
| Nonlinearity, high range (inl_high) | 0.5% FS | 0.06% FS | ff_hot | core extracted | met |
| Input-referred noise at 500 Hz, estimate (noise) | 1.5 aF/√Hz | 1.385 aF/√Hz | ss_hot | core extracted | met |
| Input-referred noise, stretch (noise_stretch) | 1.0 aF/√Hz | 1.385 aF/√Hz | ss_hot | core extracted | missed, gates nothing |
| Sensitivity shift, 2 to 6 pF (parasitic) | ±1% | −0.31% | ff_hot | core extracted | met |
| Offset, mean plus and minus 3σ of 30 mismatch samples (offset) | ±20 mV | 13.08 mV | tt | core extracted | met |
| Output offset per mV of input offset at one OTA input (storage) | ±0.6 mV/mV | 0.36 mV/mV | ff_hot | core extracted | met |
| Error of the eighth sample after RANGE toggles (range_toggle) | 0.5% FS | 0.37% FS | ff_hot | core extracted | met |
| Low-range over high-range output at 20 fF (range_step) | 3.96 to 4.04 | 3.9987 | tt | core extracted | met |
| vout inside the rails through 100 fF in the low range (range_rails) | 0 mV | 35.8 mV | ss_cold | core extracted | met |
| vo and vout inside the rails through ±100 fF overloads (overload_rails) | 0 mV | 21.2 mV | ss_cold | core extracted | met |
| First sample after an overload (overload_recovery) | ±3% | −0.93% | ff_hot | core extracted | met |
| Wrongly flagged samples through overloads (overload_flags) | 0 | 0 | every corner | core extracted | met |
| Supply current with the sequencer as kit cells (supply) | 500 µA | 375.5 µA | tt | core extracted, sequencer as gates | met |
| Differential phase margin, worst phase and parasitic (stab_ca) | 45° | 49.1° | ss_cold | core extracted | met |
| Common-mode phase margin, worst phase (stab_cm) | 45° | 58.5° | ss_cold | core extracted | met |
| Buffer phase margin, track and hold (stab_sh) | 45° | 78.5° | ff_hot | core extracted | met |
| Gain-boost loops of the OTA (stab_boost) | 45° | 76.6° | ff_hot | core extracted | met |
| VCM buffer loop (stab_vcm) | 45° | 91.7° | ff_hot | core extracted | met |
| Reference settling after fast and slow supply ramps (startup) | 20 µs | 1.18 µs | ss_hot | core extracted | met |
| Final reference current of both ramps (startup_iref) | 4 to 24 µA | 8.34 to 16.48 µA | ss_cold, ff_hot | core extracted | met |
| Final currents of the two ramps apart (startup_agree) | 1% | 0.0006% | ff_hot | core extracted | met |
| OTA gain at VCM, at VCM ± 0.42 V, and averaged (ota_gain_mid, ota_gain_ends, ota_gain_average) | 74, 55, 70 dB | 79.8, 66.6, 77.2 dB | ss_cold, ss_hot, ss_hot | schematic | met |
| Overload threshold above the full-scale estimate (ovd_fs_margin, ovd_fs_margin_low_supply) | 30 mV | 157 mV; 42.4 mV at 1.62 V | ff_hot | schematic | met |
| Overload comparator trip error, offset, latch and kickback (ovd_trip_error, ovd_offset_pos, ovd_offset_neg, ovd_latch, ovd_kick) | ±10 mV, ±30 mV, 0, 1 mV | 0.13 mV, 12.1 mV, 0, 0.004 mV | ff_hot, tt | schematic | met |
| Sequencer: self-checking testbench, unknown outputs after reset (sequence_bench, logic_reset) | 0 | 0 | | RTL | met |
| Sequencer: routing violations, setup and hold slack at slow and fast corners with a 5% derate (flow_route, flow_setup, flow_hold) | 0, 0 ns, 0 ns | 0, 9.38 ns, 0.085 ns | | gates, routed | met |
| Area of the drawn core (area, stretch) | reported | 13,453 µm² | | layout | reported |
| Model's low-range sensitivity against the transistors, parameters from block runs at the same corner (model_agree) | ±2% | +0.52% | ff_hot | model against core extracted | met |
| SNDR of the model alone, 500 Hz 20 fF tone, low range, 0 to 50 kHz (model_sndr, stretch) | reported | 33.2 dB | ss_hot | model | reported |
| Self-checking testbench of the sequencer driving the model (logic_bench) | 0 | 0 | | RTL and model at tt parameters | met |

The drawn core passes DRC in the kit's KLayout deck and in Magic's full rules, and LVS with netgen. Its extraction holds 1,005 fF of wiring capacitance (the pex check of the same run). The list of everything not met is `signoff/pending`, which holds the stretch noise row alone. In that run the simulations of the rows took 814 s and the planted faults 279 s. In the CI run of commit 5066875 the transfer bench at tt, 235 µs with the extracted core, took 2 min 14 s of wall time, about 6 s a period, and the model bench took 2 min 17 s of wall time at ss_hot (`signoff sim signoff/romer.toml model --corner ss_hot`, on the work tree that became commit 9392044).

The layout of the core is shown below (`make layout-png`, from the drawn GDS): the Cf banks and their dummy ring at the top, the switch rows in the middle, and the C_CLS arrays at the bottom.

![Layout of the charge-transfer core](doc/ctcore_layout.png)

## 2. Set-up

```
python3 -m pip install -r requirements.txt
make test
```

`make test` builds the netlists from the xschem schematics, the sequencer's Verilator library for ngspice's d_cosim and its gate-level netlist, and draws the core, then runs pytest and `signoff run` on each configuration in `signoff/`. CI runs `.ci/run`, which installs the packages and calls `make test`.

## 3. Tools

The project needs ngspice, xschem, Magic, netgen, KLayout, Yosys, Verilator, Icarus Verilog, the OpenROAD flow scripts, the SKY130 PDK under `PDK_ROOT`, and `signoff`. `signoff` is the project's sign-off command. The last line of `signoff run` decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, which is not a sign-off.

The make targets are listed below.

| Target | Does |
|---|---|
| `make typ` | the whole channel at tt in both ranges |
| `make corners` | the whole channel at every corner in both ranges |
| `make mc` | the offset row over 30 mismatch samples |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges, outside CI (logs in build/crossings) |
| `make logic` | the sequencer's Icarus tests and its stock OpenROAD flow |
| `make draw` | the core's GDS from layout/ctcore.tcl |
| `make layout` | the core drawn, then its DRC and LVS through signoff |
| `make post` | the core extracted, then its bench at every corner |
| `make layout-png` | the layout plot doc/ctcore_layout.png |
| `make model` | the channel model and its two testbenches in Icarus, and the model linted in Verilator |
| `make long` | the long sweeps outside CI: 101-point transfers of both ranges, the offset over 100 mismatch samples, the model bench at tt, the model's 101-point transfers and its tone spectrum, recorded in doc/long (`LONG_STEPS="..."` runs some of them) |
| `make long-record` | the records of doc/long again from the run folders in build/long, with no simulation |
| `make datasheet` | the tables and plots of doc/datasheet.rst from the last `signoff run signoff/romer.toml` (`SIGNOFF_RUN=folder`, default build/signoff/romer) and doc/long |
| `make test` | everything above that CI needs, then signoff |

## 4. Ports

The ports of the top cell `romer` are listed below.

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| VEXC | input | 0.9 V excitation reference, may be present before VDD |
| CLK | input | 3.2 MHz master clock |
| RST_N | input | asynchronous reset, active low, held low for the start-up time |
| RANGE | input | 0 selects ±25 fF, 1 selects ±100 fF; taken at the start of a period |
| PM | output | proof-mass drive, VSS in the sample phase and VEXC otherwise |
| S1, S2 | input | sense nodes, wired straight to the OTA inputs |
| OUTP, OUTN | output | differential output, OUTP − OUTN = VEXC·ΔC/Cf, valid while VALID is high |
| VALID | output | high while a settled sample is held |
| OVER | output | high, with VALID's timing, for the slot of an overloaded conversion; OUTP − OUTN then repeats the last normal sample |

An input beyond full scale is flagged by OVER once its estimate passes the comparator's threshold, 9/11 of VDD. Inputs from full scale up to about 1.5 times it at ss, 1.4 at tt and 1.3 at ff are converted without a flag, and their samples may clip in the sample-and-hold.

## 5. Layout of the repository

| Path | Holds |
|---|---|
| `xschem/` | leaf cells: bias, ota_fd, ctcore, ctdrv, ovd, shbuf, shsw |
| `spice/` | the levels above them: ca, sh, romer with their route estimates, and the sequencer under d_cosim |
| `layout/` | the Magic script that draws ctcore, and its plot script |
| `rtl/`, `tb/`, `flow/` | the sequencer, its testbenches (with the logic bench around the model) and its flow script |
| `model/` | the real-number channel model, the channel of sequencer and model on the clock, and the static and tone testbenches |
| `benches/` | ngspice decks of the signoff rows and of the blocks, the model bench's block decks in benches/model, the long staircases in benches/long, and the crossing and long configurations |
| `romer/`, `tests/` | measurement code and its tests, with known-answer tables in tests/cases and planted faults in tests/faults |
| `signoff/` | the configurations, the locked limits and the pending list |
| `doc/` | datasheet with its plots, design review, design notes, the layout plot, and the records of the long sweeps in doc/long |
