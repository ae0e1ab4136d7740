pumpless-receiver-driver
========================

pumpless-receiver-driver is the class-D output channel of a hearing-aid and earbud SoC on SKY130. It drives a balanced-armature receiver from the battery rail through an external LC filter and DC-blocking capacitor, at a closed-loop gain of 4 from the differential input to the switch node, measured from VPWR/2. The high side is a PMOS, so its gate swings between VPWR and ground and no bootstrap or charge pump is needed.

Operation
---------

The loop is the second-order PWM loop of M. Berkhout, "An Integrated 200-W Class-D Audio Amplifier", section III. The input transconductor (4 uS, set by a 250 kOhm resistor) and the feedback resistor R1 (1 MOhm) from the switch node feed the first Miller integrator. Its virtual ground sits at V1REF = VPWR 11/102, taken from a divider of the same resistor unit, with R3 (275 kOhm) to ground. The output mean is then VPWR/2 + 4 (INP - INN), and the supply term cancels to the matching of the unit resistors. The first integrator's output V1 drives the comparator's positive input directly and the second integrator through R2 (136 kOhm, a second one in parallel at 800 kHz), which places the loop's zero a factor of sqrt(3) below unity gain. A square-wave current of plus or minus V1REF/Rc, trimmed in 16 steps, is injected into the second integrator's virtual ground, so the triangle at V2 follows VPWR. Its amplitude is VPWR/22 at 400 kHz and VPWR/44 at 800 kHz, and the ratio of the reference triangle to the error triangle is a ratio of like components.

The comparator's output is captured by the carrousel logic, which turns it into set and reset levels for the two level shifters. Each device is turned on only after the ready sensor of the other reports it off. The logic runs on a 51.2 MHz clock, and its carrier divider gives 128 or 64 clocks a period. A change of FSEL takes effect at the centre of a triangle ramp, together with the R2 switch. While EN is low both devices are off and both integrators are held at VCM. When EN rises the divider restarts a quarter period into a phase, so the triangle starts centred. A clamp powered from VPWR holds both devices off and resets both level-shifter latches while VDD is below about 1 V.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Domain
     - Function
   * - INP, INN
     - in
     - core
     - differential audio input, common mode 0.9 V, full scale VPWR/8 each way
   * - OUT
     - out
     - power
     - switch node
   * - VDD, VSS
     - supply
     - core
     - 1.62 to 1.98 V core supply and its ground, which also carries every substrate tap
   * - VPWR
     - supply
     - power
     - 3.0 to 5.5 V for level shifters, drivers, ready sensors and the V1REF divider
   * - PVDD, PGND
     - supply
     - power
     - sources of MP and MN only
   * - IBIAS
     - in
     - core
     - 2 uA bias current sourced by the SoC reference
   * - CLK
     - in
     - core
     - 51.2 MHz
   * - RST_N
     - in
     - core
     - asynchronous reset of the logic, which holds both devices off
   * - EN
     - in
     - core
     - low forces both devices off and presets the integrators; synchronised in the logic
   * - FSEL
     - in
     - core
     - 0 selects 400 kHz, 1 selects 800 kHz
   * - TRIM[3:0]
     - in
     - core
     - carrier current trim, 3.4% of the code-8 current a step; code 8 is the untrimmed setting

Handshake
---------

.. list-table::
   :header-rows: 1

   * - State
     - Code
     - RST_HI
     - SET_HI
     - RST_LO
     - SET_LO
     - Leaves when
   * - A
     - 000
     - 1
     - 0
     - 0
     - 0
     - CMP high
   * - B
     - 001
     - 1
     - 0
     - 1
     - 0
     - next clock
   * - C
     - 011
     - 0
     - 0
     - 1
     - 0
     - RDY_LO high
   * - D
     - 010
     - 0
     - 1
     - 1
     - 0
     - RDY_HI low
   * - E
     - 110
     - 0
     - 0
     - 1
     - 0
     - CMP low
   * - F
     - 111
     - 1
     - 0
     - 1
     - 0
     - next clock, if EN
   * - G
     - 101
     - 1
     - 0
     - 0
     - 0
     - RDY_HI high
   * - H
     - 100
     - 1
     - 0
     - 0
     - 1
     - RDY_LO low

CMP, RDY_HI and RDY_LO are each captured in one flop on the falling clock edge, and the state register is the second stage. EN and FSEL pass through two-flop synchronisers. SET_HI and SET_LO are also gated directly by EN and RST_N, so a disable or reset never leaves a set asserted while the state register settles.

Characteristics
---------------

Trim code 8 unless the row searches the trim. The power stage is its extracted layout (capacitance only) in every bench, and the rest of the channel is schematic with estimated wire loads. Run: the CI run of commit 8495dbf (``.ci/run`` on a clean clone, which calls ``signoff run`` on ``signoff/receiver_driver.toml`` and ``signoff/power_stage.toml`` and leaves their tables in ``build/signoff/NAME/spec/table.md``), except the rows whose bench is a make target, which were run on the same sources. Each range runs over the three corners, both carriers and the mismatch samples where a row has them. Rows marked own are rows of the project's configuration beside the specification's.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - Result
     - Worst at
     - Bench
   * - Closed-loop gain error, untrimmed
     - within 2%
     - -0.327 to -0.149%
     - ff_hot, 800 kHz
     - loop
   * - Gain error with mismatch, 4 samples, tt, 400 kHz
     - within 2%
     - -0.225 to -0.049%
     - sample 3
     - loop
   * - Carrier periods with exactly one pulse, of 100
     - 100
     - 100
     -
     - loop
   * - Periods without one pulse at 80% and 20% duty, 0.4 VPWR across the receiver
     - 0 (own row)
     - 0
     -
     - loop
   * - Dead time, rising edges, with and without load current
     - 30 to 160 ns
     - 42.6 to 54.8 ns
     - ff_hot, 800 kHz
     - loop
   * - Dead time, falling edges
     - 30 to 160 ns
     - 42.3 to 55.3 ns
     - ff_hot, 800 kHz
     - loop
   * - Through-current, both channels at once
     - at most 1 mA
     - 0.16 uA or less (the off device's leakage)
     - ff_hot, 400 kHz
     - loop
   * - Reference over error triangle
     - at least 2
     - 3.30 to 3.60
     - ss_cold, 800 kHz
     - loop
   * - Receiver current at the DC points against the inductor's ripple
     - at most 10% (own row)
     - 0.1 to 8.4%
     - ss_cold, 800 kHz
     - loop
   * - Duty range with one pulse a cycle under load, 800 kHz (reported)
     -
     - 11.8 to 87.9% (13.5 to 86.3% at ss_cold, 11.3 to 88.4% at ff_hot)
     - ss_cold
     - make duty-range
   * - Dead time of the drawn core alone, 10% and 90% duty, load each way
     - 30 to 160 ns
     - 42.1 to 54.9 ns
     - ff_hot, 800 kHz
     - core
   * - Sine gain error, 5 kHz, half scale, tt
     - within 5%
     - 0.65%
     -
     - sine
   * - THD+N of the transistor channel, 1 kHz, half scale, tt (reported)
     - at most 0.1% (on the model)
     - 0.140% at 400 kHz, 0.104% at 800 kHz (not met)
     -
     - make sine-record
   * - Triangle amplitude error after trim
     - within 10%
     - -3.9 to +0.8%
     - ff_hot, 800 kHz
     - trim
   * - Triangle amplitude error after trim, ss_cold with VPWR 5.5 V
     - within 10% (own row)
     - -2.3 to -1.9%
     - 800 kHz
     - trim
   * - Triangle amplitude error after trim, 8 mismatch samples
     - within 10%
     - -1.3 to +1.4%
     - sample 3
     - trim
   * - Triangle amplitude error untrimmed (reported)
     -
     - -17.3 to +32.7%
     -
     - trim
   * - Carrier step on V2 against the triangle amplitude
     - at most 10% (own row)
     - 1.4 to 5.3%
     - tt, 800 kHz
     - trim
   * - Transconductor's worst average gm over full scale
     - within 1% (own rows)
     - -0.53 to -0.16%, -0.22% at ss_cold with VPWR 5.5 V
     - ff_hot
     - gm_dc
   * - Carrier converter's tail headroom
     - at least 100 mV (own rows)
     - 132 to 486 mV, 354 mV at ss_cold with VPWR 5.5 V
     - ss_cold
     - carrier_dc
   * - Carrier converter's error against V1REF
     - within 2 mV (own rows)
     - -0.13 to +0.94 mV, -0.97 mV at ss_cold with VPWR 5.5 V
     - ss_cold, VPWR 5.5 V
     - carrier_dc
   * - DC supply rejection, 300 mV rail step
     - at least 60 dB
     - 87.7 to 117 dB
     - ss_cold
     - psrr
   * - DC supply rejection, 4 mismatch samples
     - at least 60 dB
     - 72.5 to 81.1 dB
     - sample 4
     - psrr
   * - Quiescent current, 1.8 V and 3.6 V rails, idle, tt
     - at most 1.0 mA
     - 0.357 mA
     -
     - iq
   * - Integrator phase margins
     - at least 50 deg
     - 62.4 to 95.3 deg
     - ff_hot
     - stab
   * - Transconductor loops and boosters, phase margin
     - at least 50 deg (own rows)
     - 53.6 to 74.1 deg
     - ff_hot, output-sink booster
     - stab
   * - Preset followers, phase margin
     - at least 50 deg (own rows)
     - 64.3 to 99.9 deg
     - ff_hot, ota_n
     - stab
   * - Converter phase margin
     - at least 50 deg (own row)
     - 68.8 to 71.0 deg
     - ff_hot
     - carrier_dc
   * - Set or reset to ready, worst path
     - at most 25 ns (own row)
     - 11.7 to 22.5 ns
     - ss_cold
     - ps_timing
   * - VCM, V1REF and V2 at preset release after the supply ramps
     - 2, 2 and 8 mV (own rows)
     - 0.02, 0.18 and 2.4 mV
     - ss_cold
     - ref_settle
   * - Enable settling, within 1% of the final duty
     - at most 20 cycles
     - 4 to 5 cycles
     - ss_cold
     - startup
   * - Highest drive while disabled
     - at most 0.5 V
     - 0.003 to 0.355 V
     - ss_cold, both supplies falling
     - startup
   * - Through-current over enable toggles and supply ramps
     - at most 1 mA
     - 0.36 uA or less
     - ff_hot, 400 kHz
     - startup
   * - Largest step of the receiver's 4-cycle mean at an EN toggle (reported)
     -
     - 23.3 to 55.5 mV at enable, 7.8 to 23.8 mV at disable
     -
     - startup
   * - Efficiency at 10 mW into the receiver, 5 kHz, tt (stretch)
     - at least 80%
     - 70.0% (not met)
     -
     - eff

The quiescent current does not include the logic, which draws nothing in d_cosim. Its share from the flow's power report is not taken yet. The carousel meets timing in the OpenROAD flow with a 5% derate (setup slack 5.40 ns slow and 5.65 ns fast, hold slack 0.80 ns slow and 0.10 ns fast) and routes with no violation.

Block figures
-------------

Block benches at the three corners, from the CI run of commit 8495dbf, except the OTA and comparator figures, which come from ``signoff sim signoff/receiver_driver.toml BENCH --corner tt,ss_cold,ff_hot --samples 0`` on the same sources, because CI runs only the benches that a row uses. The transconductor's output offset with mismatch has a sigma of 18.3 nA (``make offset-sigma``, 40 fixed-seed samples at tt, on the transconductor cell as it now stands), about 15 mV at the output.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Bench
   * - First integrator phase margin, 400 / 800 kHz
     - 70.4 / 71.4 deg
     - 73.8 / 75.4 deg
     - 62.4 / 63.7 deg
     - stab
   * - Second integrator phase margin, 400 / 800 kHz
     - 77.7 / 80.3 deg
     - 92.9 / 95.3 deg
     - 62.4 / 66.2 deg
     - stab
   * - Transconductor follower loops, phase margin
     - 65.6 deg
     - 73.8 deg
     - 57.7 deg
     - stab
   * - Folding and output-sink boosters, phase margin
     - 66.5 / 63.5 deg
     - 74.1 / 71.5 deg
     - 61.6 / 53.6 deg
     - stab
   * - Transconductance
     - 3.994 uS
     - 3.622 uS
     - 4.479 uS
     - gm_dc
   * - Worst average gm over full scale, against this corner's 1/R_E
     - -0.16%
     - -0.18%
     - -0.53%
     - gm_dc
   * - Transconductor output resistance at 0.33 V
     - 13705 MOhm
     - 15743 MOhm
     - 7949 MOhm
     - gm_dc
   * - Transconductor output offset current
     - 0.7 nA
     - -0.9 nA
     - 2.2 nA
     - gm_dc
   * - ota_p CMRR at 0.33 / 0.6 V common mode
     - 88.9 / 88.0 dB
     - 87.4 / 72.7 dB
     - 84.4 / 90.3 dB
     - ota_ac
   * - Carrier current at code 8
     - 6.04 uA
     - 4.47 uA
     - 10.45 uA
     - carrier_dc
   * - Trim span, step
     - -27.1% to +23.6%, 3.3 to 3.4%
     - -27.1% to +23.6%, 3.3 to 3.4%
     - -27.0% to +23.4%, 3.3 to 3.4%
     - carrier_dc
   * - Converter tail headroom, phase margin
     - 246 mV, 70.3 deg
     - 132 mV, 71.0 deg
     - 486 mV, 68.8 deg
     - carrier_dc
   * - Trim code and triangle error, 400 / 800 kHz
     - 7: +0.78 / +0.19%
     - 14: -0.21 / -0.56%
     - 0: -3.19 / -3.93%
     - trim
   * - Triangle error untrimmed, 400 / 800 kHz
     - +4.3 / +3.7%
     - -17.0 / -17.3%
     - +32.7 / +31.7%
     - trim
   * - Carrier step on V2, 400 / 800 kHz
     - 2.7 / 4.4 mV
     - 2.0 / 2.1 mV
     - 6.6 / 4.8 mV
     - trim
   * - Comparator delay at 0.2 V/us through 8 kOhm, rise / fall
     - 12.5 / 10.7 ns
     - 12.5 / 10.7 ns
     - 11.9 / 10.2 ns
     - comparator_tran
   * - Set or reset to ready, high side off / on
     - 10.3 / 15.8 ns
     - 13.2 / 22.5 ns
     - 9.9 / 11.7 ns
     - ps_timing
   * - Set or reset to ready, low side off / on
     - 8.5 / 13.7 ns
     - 11.1 / 18.0 ns
     - 7.8 / 8.7 ns
     - ps_timing
   * - MP and MN on resistance, without the metal of the output paths
     - 2.11 / 2.19 Ohm
     - 2.37 / 2.26 Ohm
     - 1.71 / 1.98 Ohm
     - ps_timing
   * - Hold string from MP's gate to PVDD, sense bias of ready_hi
     - 254 kOhm, 10.0 uA
     - 273 kOhm, 6.2 uA
     - 231 kOhm, 14.7 uA
     - ps_timing

Limits of use
-------------

Under load current the handshake limits the duty at 800 kHz. A low pulse against current out of OUT runs from F to D, seven clocks, and a high pulse against current into OUT runs from B to H, so with 0.4 VPWR across the receiver one pulse a cycle holds from 11.8 to 87.9% at tt, 13.5 to 86.3% at ss_cold and 11.3 to 88.4% at ff_hot (``make duty-range`` at each corner on the sources of commit 8495dbf). After the input has driven the loop beyond that range, where pulses are dropped, or after a large step of load current, the loop takes up to about 55 us at 800 kHz (ss_cold) to recover, and it can drop a pulse on the way, because the 10% and 90% points sit near the handshake's shortest pulse at 800 kHz. In simulation the logic's output delay of 10 ns leaves about 16.5 ns of the two-clock wait for the power stage to answer, so with ss transistors at -20 C, VDD at 1.62 V and VPWR at 5.5 V some falling edges take one clock more (dead times up to 65 ns); the power stage's worst set-or-reset-to-ready time is 22.5 ns at ss_cold against the 25 ns that the wait leaves without that delay. Near full scale the handshake's shortest pulse is reached without load current too: at 92.6% duty at 400 kHz one period in 100 held no pulse. With mismatch the 10% and 90% points move by 0.58 points a sigma (12 samples of bench loop at tt, 400 kHz), so a part at three sigma sits at 91.7%.

The high-side driver is supplied from VPWR while MP's source is PVDD. A battery collapse faster than the PVDD decoupling can follow lifts MP's drive while the channel is disabled (0.355 V at ss_cold for a 5 us fall with 1 uF on PVDD in bench startup, CI run of commit 8495dbf). While VPWR ramps up below the driver's range, a string of 254 kOhm at tt (273 at ss_cold, 231 at ff_hot) holds MP's gate at PVDD, which draws PVDD over that resistance while MP is on, 14 uA at 3.6 V.

The drawn core is extracted with capacitance only, so the on resistances above are the devices' alone. The metal of the output paths adds 0.037 Ohm from PVDD to OUT and 0.064 Ohm from OUT to PGND, and the gates' own resistance is 4.21 Ohm (MP) and 4.86 Ohm (MN) from the drivers that hold them off (``make resistance``, from the drawn layout), which the simulations leave out. From the single drivers that turn the devices on, the figures are 6.71 and 12.76 Ohm, and bench core with those in series at the device gates reads its dead times within 0.06 ns of bench core without them at every corner, with no edge that turns a device on again (design notes, Gate resistance of the output devices).

The trim spans the spread of R and C with no code to spare at its low end. The search ends at code 14 at ss_cold, where the untrimmed triangle is 17% low, and at code 0 at ff_hot and with low R and C, where it is 32% high and code 0 puts it within 0.7% of target at 27 C (-3.9% at 85 C).

Layout
------

The power stage is drawn by ``layout/power_stage.py`` with klayout.db (63,133 um2). MP is 320 fingers of 10 um in 20 rows of 16, and MN 100 fingers in 20 rows of 5. Each row's gate is a poly bar contacted along its whole length into a 4 um metal 1 trunk, which faces the device's own source plate, so the gate resistance from the drivers that hold a device off to its farthest finger is 4.21 Ohm for MP and 4.86 Ohm for MN (``make resistance``). Each ready sensor reads its gate on a track of its own from the trunk's far end. MP, MN and their drivers sit in 2 um guard rings tied by via arrays along every free side, MP's well ring to the PVDD plate, the p rings and the block's ring to VSS plates in metal 3 and MN's n-well ring to a VPWR rail, and VSS carries every substrate tap. The level-shifter latches sit at the far end of the rows, 117 um from MN's OUT diffusion. PVDD, OUT and PGND run as stripes in metal 2 to 4 across the fingers into one plate per net in metal 2 to 5, which carries the pin in metal 5. The extracted netlist holds 499 MOSFETs, and the whole channel simulates it with its parallel fingers merged into 62 (``make extracted``). The picture below is written from the GDS by ``layout/plot.py`` (``make layout``); metal 3 is drawn as outlines.

.. image:: power_stage_layout.png
   :width: 500px

Simulation notes
----------------

The logic runs in ngspice through d_cosim with its clock generated inside its bench wrapper. Its output delay in simulation is 10 ns, equal to the largest timestep of the whole-channel decks, because a shorter delay let the logic run ahead of a timestep that the analog solver then rejected. The whole-channel benches iq and eff, and bench loop's 100-cycle windows and mismatch samples, run with the gear method at reltol 1e-2 and the KLU solver. Bench loop takes its dead times and through-current from a second analysis of the same deck with shorter DC windows under the trapezoidal method at reltol 5e-4, bench sine runs the trapezoidal method at reltol 5e-4 because its spectrum needs it, and psrr, startup and core run it at reltol 1e-3, because their supply rejection and peak drives need it. Each choice comes from a comparison with reltol 1e-4 kept in the design notes. The kit models the mismatch of threshold voltage only, so the simulated spread of the carrier's mirrors, which run in strong inversion, is optimistic. Noise is not simulated in these benches. ngspice has no periodic noise analysis and its devices are silent in transient, so the model's THD+N, when it is built, will take its noise from a ``.noise`` estimate and say so.
