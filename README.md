<!-- ------------------------------------------------------------------------------
README.md  romer-sense capacitance-to-voltage readout
------------------------------------------------------------------------------- -->

# romer-sense

romer-sense is a switched-capacitor capacitance-to-voltage readout for a differential MEMS accelerometer, built on SKY130 from 1.8 V devices. It converts ΔC = C1 − C2 into a differential output of ±0.8 V at a full scale of ±25 fF or ±100 fF, sampling at 100 kHz from a 3.2 MHz master clock. A fully differential folded-cascode charge amplifier uses correlated level shifting: the sample phase stores the OTA's offset and flicker noise on the feedback capacitor, the estimate phase charges C_CLS, and the level shift puts C_CLS in series with the output so the finite-gain error falls to about its square. Two window comparators, on the OTA outputs and on vout, judge the estimate and then watch the level shift, so an overloaded conversion ends early, the output keeps the last normal sample and the slot is flagged. A ping-pong sample-and-hold holds each result on one of two pairs of capacitors while the other pair follows the next conversion, a beta-multiplier reference biases the channel, and one SystemVerilog sequencer makes every phase. The charge-transfer core is drawn, and every bench of the channel simulates its extraction.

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

The figures below come from one run of `.ci/run` in a clean clone of commit f9e9d46 with an empty HOME, on 8 cores. It took 26 min 0 s of wall time and ended SIGNOFF PASS for `signoff/ctcore.toml` and SIGNOFF OPEN for `signoff/romer.toml`, whose two failing rows stand on the pending list. In that run the simulations of the rows took 1147 s and the planted faults 378 s, and all four faults were caught. Every row runs at five corners: tt 1.8 V 27 C, ss 1.62 V at -40 C and 105 C with R and C high, ff 1.98 V 105 C with R and C low, and fs 1.62 V 105 C with R and C low (fs_hot). The channel benches simulate the extraction of the drawn charge-transfer core (capacitance only) with every other cell as its schematic; the OTA and comparator rows are schematic, the sequencer rows RTL or gates, and model_agree is the model against the same extracted channel. signoff words every row of this configuration as met "on the schematic" whatever the decks simulate. The noise rows are estimates from .noise in each phase's configuration, because ngspice has no periodic noise analysis.

Three rows are missed and stand on `signoff/pending`: the offset (28.2 mV against 20 mV, up from 18.2 mV before the hold's hand-over repair, which a run with the older shsw traced most of the rise to), the shock's rail margin at fs_hot (-16.5 mV after three recorded attempts, design note 17.2), and the stretch noise row. The list also holds a failure that was found and not yet mended: an overload of several milliseconds is expected to leave the channel flagging every conversion (design note 18.3). The channel is therefore not signed off.

| Row | Limit | Worst figure | Where | At fs_hot | Status in the run |
|---|---|---|---|---|---|
| Slope error of the whole channel, both ranges (`function_typ`) | -3 to 3 % | -0.50381 % | tt | -- | met |
| Slope error of the whole channel, both ranges (`function`) | -3 to 3 % | -0.74189 % | fs_hot | -0.74189 | met |
| Sensitivity error, low range (`sens_low`) | -3 to 3 % | -0.66758 % | fs_hot | -0.66758 | met |
| Sensitivity error, high range (`sens_high`) | -3 to 3 % | -0.62023 % | fs_hot | -0.62023 | met |
| Nonlinearity, low range, 11 points (`inl_low`) | <= 0.5 % FS | 0.079773 % FS | fs_hot | 0.079773 | met |
| Nonlinearity, high range, 11 points (`inl_high`) | <= 0.5 % FS | 0.049758 % FS | fs_hot | 0.049758 | met |
| Input-referred noise at 500 Hz, estimate (`noise`) | <= 1.5 aF/rtHz | 1.369 aF/rtHz | ss_hot | 1.337 | met |
| Input-referred noise at 500 Hz, estimate (`noise_stretch`) | <= 1 (stretch) aF/rtHz | 1.369 aF/rtHz | ss_hot | 1.337 | reported |
| Sensitivity shift, 2 to 6 pF (`parasitic`) | -1 to 1 % | -0.22378 % | fs_hot | -0.22378 | met |
| Differential output offset at dC = 0 (`offset`) | -20 to 20 mV | 28.187 mV | tt | -- | missed, pending |
| Error of the 8th sample after RANGE toggles (`range_toggle`) | <= 0.5 % FS | 0.44692 % FS | fs_hot | 0.44692 | met |
| Supply current with the sequencer (`supply`) | <= 500 uA | 380.57 uA | tt | -- | met |
| Phase margin, charge amplifier (`stab_ca`) | >= 45 deg | 49.082 deg | ss_cold | 51.459 | met |
| Phase margin, common-mode loop (`stab_cm`) | >= 45 deg | 50.262 deg | ss_cold | 69.357 | met |
| Phase margin, sample-and-hold buffers (`stab_sh`) | >= 45 deg | 83.477 deg | fs_hot | 83.477 | met |
| Reference settling after the supply ramp (`startup`) | <= 20 us | 1.8015 us | ss_cold | 0.94157 | met |
| Model sensitivity against the transistors (`model_agree`) | -2 to 2 % | 0.5636 % | ff_hot | 0.4504 | met |
| Model SNDR, 500 Hz 20 fF tone (`model_sndr`) | reported dB | 36.69 dB | ss_cold | 33.49 | reported |
| Area of the drawn core (`area`) | reported um2 | 13453 um2 | the bounding box of ctcore | -- | reported |
| Logic bench failures around the model (`logic_bench`) | <= 0  | 0 | tt | -- | met |
| Unknown outputs after reset (`logic_reset`) | <= 0  | 0 | tt | -- | met |
| Sequencer routing violations (`flow_route`) | <= 0  | 0 | tt | -- | met |
| Sequencer setup slack, 5% derate (`flow_setup`) | >= 0 ns | 9.396 ns | tt | -- | met |
| Sequencer hold slack, 5% derate (`flow_hold`) | >= 0 ns | 0.064 ns | tt | -- | met |
| OTA gain at VCM (`ota_gain_mid`) | >= 74 dB | 79.805 dB | ss_cold | 80.166 | met |
| OTA gain at VCM +/- 0.42 V (`ota_gain_ends`) | >= 55 dB | 59.301 dB | fs_hot | 59.301 | met |
| OTA gain, average over the swing (`ota_gain_average`) | >= 70 dB | 72.481 dB | fs_hot | 72.481 | met |
| vout from the rails, 100 fF in the low range (`range_rails`) | >= 0 mV | 29.053 mV | ss_cold | 98.224 | met |
| Reference current (`startup_iref`) | 4 to 24 uA | 8.3414 uA | ss_cold | 16.958 | met |
| Reference currents of two ramps apart (`startup_agree`) | <= 1 % | 2.446e-6 % | ff_hot | 6.4278e-7 | met |
| Sense-node common mode after a short reset (`startup_sense_cm`) | -50 to 50 mV | -10.925 mV | ff_hot | -7.4401 | met |
| Low over high range output at 20 fF (`range_step`) | 3.96 to 4.04  | 3.9986 | fs_hot | 3.9986 | met |
| Phase margin, gain-boost loops (`stab_boost`) | >= 45 deg | 75.487 deg | fs_hot | 75.487 | met |
| Phase margin, VCM buffer (`stab_vcm`) | >= 45 deg | 90.527 deg | ff_hot | 90.922 | met |
| Sequencer testbench failures (`sequence_bench`) | <= 0  | 0 | tt | -- | met |
| Output offset per mV of OTA input offset (`storage`) | -0.6 to 0.6 mV/mV | 0.32596 mV/mV | ff_hot | 0.13193 | met |
| Overload threshold above full scale (`ovd_fs_margin`) | >= 30 mV | 42.462 mV | fs_hot | 42.462 | met |
| Overload threshold above full scale (`ovd_fs_margin_low_supply`) | >= 30 mV | 42.431 mV | ff_hot vdd=1.62 | -- | met |
| Overload comparator trip error (`ovd_trip_error`) | -10 to 10 mV | -0.13167 mV | ss_cold | 0.11247 | met |
| Overload comparator offset, OP side (`ovd_offset_pos`) | -30 to 30 mV | -12.069 mV | tt | -- | met |
| Overload comparator offset, ON side (`ovd_offset_neg`) | -30 to 30 mV | 11.556 mV | tt | -- | met |
| Overload latch errors (`ovd_latch`) | <= 0  | 0 | tt | 0 | met |
| Overload strobe kickback (`ovd_kick`) | <= 1 mV | 0.004 mV | tt | 0.002 | met |
| vo and vout from the rails, 100 fF overloads (`overload_rails`) | >= 0 mV | 29.022 mV | ss_cold | 98.195 | met |
| Error of the first sample after an overload (`overload_recovery`) | -3 to 3 % | -0.86283 % | fs_hot | -0.86283 | met |
| Wrongly flagged samples through overloads (`overload_flags`) | <= 0  | 0 | tt | 0 | met |
| Wrongly flagged samples through shocks (`shock`) | <= 0  | 0 | tt | 0 | met |
| vo and vout from the rails through shocks (`shock_rails`) | >= 0 mV | -16.465 mV | fs_hot | -16.465 | missed, pending |
| Decision on a shock before the track ends (`shock_lead`) | >= 0 ticks | 3.4993 ticks | ss_hot | 7.5009 | met |
| Slope, alternating against repeated input (`square`) | -0.05 to 0.05 % | -0.044088 % | fs_hot | -0.044088 | met |
| vo at the end of the level shift (`square_vo`) | <= 60 mV | 54.604 mV | fs_hot | 54.604 | met |
| Output settling where VALID rises (`square_settle`) | <= 0.8 mV | 0.6683 mV | ss_cold | 0.0546 | met |
| Flagged conversions after a long reset (`reset_flags`) | <= 0  | 0 | tt | 0 | met |
| Error of the conversions after a long reset (`reset_sens`) | -3 to 3 % | -0.92062 % | ss_cold | -0.89597 | met |

The drawn core passes DRC in the kit's KLayout deck and in Magic's full rules, and LVS with netgen, in the same run.

The output is valid from tick 2.5 to 30.5 of each 32-tick period, 87.5% of it. An input beyond full scale is flagged by OVER once its estimate, or vout or vo in the level shift, passes the comparator's threshold at 9/11 of VDD. The band between full scale and that threshold was measured per corner before the hold's hand-over repair (design note 15.5) and not since: at tt, ss_cold and ss_hot up to 36 fF was converted without a flag, at ff_hot 34 fF, and at fs_hot the band lies between 25 and 28 fF. Through overloaded periods the holding pair keeps the last normal sample; it moved by less than 2 uV a period over three periods at fs_hot (design note 14.5). The reset bench releases the channel from a long reset with both outputs at the upper rail and both overload latches set, and every conversion after the first is valid (rows reset_flags and reset_sens).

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
| VALID | output | high while a settled sample is held, from tick 2.5 to 30.5 of the period after its conversion |
| OVER | output | high, with VALID's timing, for the slot of an overloaded conversion; OUTP − OUTN then repeats the last normal sample |

Section 1 gives the band of inputs beyond full scale that is converted without a flag.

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
