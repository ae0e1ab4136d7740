# pumpless-receiver-driver

pumpless-receiver-driver is the class-D output channel of a hearing-aid and earbud SoC on SKY130. A single-ended half-bridge, with a PMOS high side so that no bootstrap or charge pump is needed, switches the battery rail (3.0 to 5.5 V) into an LC filter and a balanced-armature receiver at a closed-loop gain of 4. The loop is the second-order PWM loop of M. Berkhout, "An Integrated 200-W Class-D Audio Amplifier" (IEEE Journal of Solid-State Circuits, 2003), section III: a square-wave carrier current is injected into the second integrator's virtual ground, and an R2 path places a left-half-plane zero below unity gain. A pin selects a 400 kHz or 800 kHz carrier. The switch timing comes from the carrousel handshake of the same paper's section VI, a Gray-coded eight-state machine in SystemVerilog that runs inside the ngspice run through d_cosim. Every analog block is a hand-written SPICE subcircuit on the kit's devices.

```
INP,INN -> [gm_input] --Iin--> (VG1)--[integrator1: ota_p + C1]--V1--+------------> comparator(+)
                                 ^  R3 to VSS, V1REF = VPWR 11/102     |               |
OUT ------------ R1 -------------+                                     R2 (R2||R2 at 800 kHz)  CMP
                                                                       v               |
  V1REF/Rc, trimmed, steered +-Ic --> (VG2)--[integrator2: ota_n + C2]--V2--> comparator(-)
carousel (d_cosim) --SET/RST_HI,LO--> [level shifters]-->[drivers]--> MP, MN --> OUT --> LC, receiver
carousel <--RDY_HI,LO---------------- [ready sensors] <-- gate-source voltage of MP and MN
```

## Results

Figures from the CI run of commit 8495dbf (`.ci/run` on a clean clone beside `../shared` with an empty HOME, which calls `signoff run` on `signoff/receiver_driver.toml` and `signoff/power_stage.toml`), over the corners tt (1.8 V, VPWR 3.6 V, 27 C), ss_cold (1.62 V, 3.0 V, -20 C, high R and C) and ff_hot (1.98 V, 5.5 V, 85 C, low R and C), at trim code 8 unless the row searches the trim. The power stage is drawn (`layout/power_stage.py`) and every bench simulates its extracted netlist, with capacitance only. The rest of the channel is schematic with estimated wire loads. Each range runs from the least to the greatest value over corners, carriers and mismatch samples. The datasheet has the full table.

| Figure | Limit | Result | Met |
|---|---|---|---|
| Closed-loop gain error, untrimmed (`loop.gain_err_pct`) | within 2% | -0.327 to -0.149%, with mismatch -0.225 to -0.049% | yes |
| Carrier periods with exactly one pulse, of 100 (`loop.pulses`) | 100 | 100 | yes |
| Periods without one pulse at the loaded points (`loop.loaded_pulse_errors`, own row) | 0 | 0 | yes |
| Dead time, rising and falling (`loop.dt_rise_ns`, `dt_fall_ns`) | 30 to 160 ns | 42.3 to 55.3 ns | yes |
| Dead time of the drawn core alone (`core.dt_ns`) | 30 to 160 ns | 42.1 to 54.9 ns | yes |
| Through-current, both channels at once (`loop.ithrough_ma`) | at most 1 mA | 0.16 uA or less, the off device's leakage | yes |
| Triangle ratio (`loop.tri_ratio`) | at least 2 | 3.30 to 3.60 | yes |
| Receiver current at the DC points against the inductor ripple (`loop.rcv_ripple_pct`, own row) | at most 10% | 0.1 to 8.4% | yes |
| Sine gain at 5 kHz, half scale, tt (`sine.gain_err_pct`) | within 5% | 0.65% | yes |
| Triangle amplitude after trim (`trim.tri_err_pct`) | within 10% | -3.9 to +0.8%, with mismatch -1.3 to +1.4%, at ss_cold with VPWR 5.5 V -2.3 to -1.9% | yes |
| Transconductor's average gm over full scale (`gm_dc.gm_fs_err_pct`, own rows) | within 1% | -0.53 to -0.16%, at ss_cold with VPWR 5.5 V -0.22% | yes |
| DC supply rejection (`psrr.psrr_db`) | at least 60 dB | 87.7 to 117 dB, with mismatch 72.5 to 81.1 dB | yes |
| Quiescent current, tt, without the logic (`iq.iq_ma`) | at most 1.0 mA | 0.357 mA | yes |
| Integrator phase margins (`stab.pm1_deg`, `pm2_deg`) | at least 50 deg | 62.4 to 95.3 deg | yes |
| Enable settling, within 1% of the final duty (`startup.settle_cycles`) | at most 20 cycles | 4 to 5 | yes |
| Drive while disabled (`startup.off_drive_v`) | at most 0.5 V | 0.003 to 0.355 V | yes |
| Through-current at enable and supply ramps (`startup.ithrough_ma`) | at most 1 mA | 0.36 uA or less | yes |
| Efficiency at 10 mW, tt (`eff.eff_pct`, stretch) | at least 80% | 70.0% | no |
| Logic bench, reset test, slack, route violations | no failure, no unknown, slack 0 or more, no violation | 0, 0, 0.10 ns or more, 0 | yes |
| Drawn core: DRC, LVS, planted layout fault | zero errors, a match, caught | zero errors, a match, caught | yes |

The quiescent current sums the simulated rails and leaves out the logic, which draws nothing in d_cosim, until the logic's share is taken from the flow's power report. Block figures, the rows of the project's own (booster, preset-follower and converter phase margins, the converter's headroom and error, the carrier's step on V2, the references at enable, the power stage's ready time) and the figures that are only reported are in the datasheet.

The THD+N and model agreement rows wait for the real-number model. On the transistors, `make sine-record` reads THD+N at 1 kHz and half scale of 0.140% at 400 kHz and 0.104% at 800 kHz (tt, trapezoidal at reltol 1e-4), above the specification's 0.1%. What is not met or not built is listed in `signoff/pending`, which CI prints.

## Tools

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`). It runs the benches at the corners of the specification, with fixed-seed mismatch where a row asks for it, checks the drawn power stage's DRC and LVS and extracts it, and judges every figure against the locked limits. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

Besides it: ngspice 45 with d_cosim and Icarus Verilog's libvvp, Icarus Verilog 13, the OpenROAD flow in `$FLOW_HOME` with Yosys, KLayout's Python module (`$PYTHON_EXE`) for the layout script, Magic and Netgen for the sign-off's extraction and LVS, the SKY130 kit in `$PDK_ROOT`, Python 3 with NumPy, and pytest, which `.ci/run` installs.

## Set-up

On a machine with the tools above, two commands build everything and run the channel at tt:

```
python3 -m pip install pytest numpy
make sim
```

`make sim` builds the logic and the drawn power stage, then runs benches loop, sine and iq at tt whatever each of them prints, and exits with the worst status. It takes about 14 minutes of CPU and about 8 minutes on two cores or more (estimated from the CI run of commit 8495dbf: loop at tt 322 and 334 s of analysis over its two analyses, sine 130 s, iq 34 s).

## Commands

| Command | What it does |
|---|---|
| `make sim` | builds the logic and the layout and runs the whole channel at tt (benches loop, sine and iq), printing their figures |
| `CORNER=ss_cold make sim` | the same at another corner |
| `make test` | the tests that CI runs: the measurement code's unit tests, then `signoff run` on each configuration in `signoff/` |
| `make logic` | compiles the carousel and its d_cosim wrapper |
| `make layout` | draws the power stage into `build/layout/power_stage.gds` and redraws `doc/power_stage_layout.png` from it |
| `make extracted` | extracts the drawn power stage with `signoff extract` and merges its parallel fingers into `build/extracted/power_stage_merged.spice`, the netlist that every whole-channel run simulates |
| `make resistance` | the metal resistance of the output paths and the gate resistance of MP and MN from their drivers, from the drawn layout |
| `make crossings` | runs every block bench at the five crossings of the specification's ranges (outside CI, about 5 minutes on 2 cores) |
| `make duty-range` | bench loop at 800 kHz with its loaded points ramped toward full scale, which reports the duty range that the handshake keeps under load (outside CI) |
| `make sine-record` | THD+N of a 1 kHz sine at half scale, tt, both ranges, under three solver settings (outside CI, about 1.5 hours on 2 cores) |
| `make resistor-sigma` | the resistor ratio over 80 fixed-seed mismatch samples (outside CI) |
| `make offset-sigma` | the transconductor's output offset over 40 fixed-seed mismatch samples of block bench `gm_dc` (outside CI) |
| `python3 benches/compare_settings.py BENCH [CORNER] [FSEL] [--candidate OPTIONS] [--no-reference]` | runs a deck bench with its solver settings, again with reltol 1e-4 on the default solver, and with each candidate `.options` line |

CI (`.ci/run`) installs what it uses, prints `signoff/pending` and calls `make test`.

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | one block a file: `gm_input`, `ota_p`, `ota_n`, `integrator1`, `integrator2`, `carrier`, `comparator`, `bias`, `level_shifter`, `driver_hi`, `driver_lo`, `ready_hi`, `ready_lo`, `power_stage`, and the top `receiver_driver` |
| `rtl/` | `carousel.sv` |
| `layout/` | the klayout.db script that draws the power stage, its device and net readers, the script of its picture, the metal and gate resistance of its paths, the merge of the extracted fingers, and the run of bench core with the gate resistance in series |
| `benches/` | whole-channel decks (`loop`, `sine`, `psrr`, `iq`, `eff`, `startup`) on the shared harness `channel.inc`, bench loop's two analyses (`loop.py`), their measurement code (`waveform.py`, `post.py`), the 1 kHz THD+N record (`sine_record.py`), the drawn core's bench `core`, the stability bench `stab`, the trim search `trim.py`, block benches in `blocks/`, the crossings and settings scripts, and the logic's bench and d_cosim wrapper in `logic/` |
| `flow/` | the OpenROAD flow script for the carousel and its timing readout |
| `signoff/` | the configurations of the channel and of the drawn core, the copies of the locked limits, and `pending` |
| `doc/` | `datasheet.rst`, `design_review.rst`, `design_notes.rst`, and the layout's picture |
| `tests/` | unit tests of the measurement code, and the planted faults in `faults/` |

The CI run of commit 8495dbf (`.ci/run` on a clean clone beside `../shared`, with an empty HOME, and no other work on the machine) was green: `signoff/power_stage.toml` ended SIGNOFF PASS and `signoff/receiver_driver.toml` SIGNOFF OPEN, with only the model's two rows open. `time make test` took 13.3 minutes on this machine (8 cores) and 91.7 minutes of CPU (90.4 user, 1.3 system), within the 100 CPU-minutes aimed at. For comparison, the same command on a clean clone of commit e076fa9, which holds the circuit and benches of commit 3368053 that an earlier machine ran in 110.7 CPU-minutes, took 17.1 minutes and 104.3 CPU-minutes here in the same session, so this machine runs at about 0.94 times the earlier one's CPU time. The whole-channel analyses take 77.7 of the 91.7 minutes: loop 46.8 (32.9 in six nominal runs of two analyses each, 13.9 in four mismatch samples), startup 19.2, psrr 7.2, sine 2.2, eff 1.8 and iq 0.6. No bench runs longer than 10 minutes here, the longest being loop at ff_hot and 800 kHz with 359 s of analysis.
