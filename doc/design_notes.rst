Design notes
============

Each design failure met while building the channel is kept here with its cause and its fix.

Power stage
-----------

Slow low-side turn-off
   The low side took 9.4 ns from RST_LO to a drive below 1 V. driver_lo was fed from QB, which rises only through the weak latch PMOS. driver_lo now takes Q through one more inverter, so both turn-off paths start at the reset NMOS pulling down.

Dead time at its floor
   Dead time came out at 33 to 36 ns because the turn-off delay exceeded the turn-on delay. A long latch PMOS (L = 2.5 um) now slows only the set path, which adds turn-on delay, and the dead time in block bench ``ps_timing`` is 39 to 48 ns over the three corners.

Edge delay spread over corners
   Slow pre-drivers feeding one large off device gave a 2.5 times spread over corners, with 21.6 ns of low-side turn-off delay at ss_cold. The off side is now split into a moderate edge device driven fast, whose edge hardly moves over corners, and a large hold device that a long-channel pre-driver turns on after the edge.

Floating latch node
   With SET and RST both low, the PMOS-only latch left Q undriven, and Q crept to 0.6 to 1.0 V while VPWR rose with VDD present. Minimum-size cross-coupled NMOS keepers now hold both latch nodes.

MP on resistance at ss_cold
   At 3.0 mm the high side measured 2.51 ohm at ss_cold and about 120 mA, over the 2.5 ohm budget. MP is 3.2 mm, in four instances because the kit's model bins end at about 1 mm of width per instance. It is now drawn as 320 fingers of 10 um and simulated as one instance of that finger with ``m`` and ``mult`` of 320.

Fast battery collapse
   In the block bench a VPWR collapse within 1 us let the 1 uF on PVDD hold MP's source up while its gate followed VPWR, a drive of 0.77 V. The bench rail now falls in 10 us. The drivers are referenced to VPWR, not PVDD, so a battery collapse faster than that can still turn MP on slightly. This is recorded as a limit of use.

Gate of MP while VPWR ramps
   With the core already on, no transistor of the high-side driver or of the hold device conducts below about 1 V of VPWR, so MP's gate floated where OUT had left it and MP saw up to 0.53 V of drive while disabled. A 254 kOhm res_high_po string from gate_p to PVDD now holds the gate at the source in either supply order. The drive during the core-first ramp fell to 0.083 V at 400 kHz and 0.074 V at 800 kHz (bench ``startup`` at tt, schematic). The string draws PVDD over its resistance while MP is on: 14 uA at tt, 11 uA at ss_cold and 24 uA at ff_hot, where the string is 254, 273 and 231 kOhm (a replica in block bench ``ps_timing``), so about 7 uA at idle at tt.

Layout of the power stage
-------------------------

Implants of the guard rings
   In the first extraction every high-voltage net read as substrate, because the guard rings' implants were drawn as filled rectangles that put p+ implant over the NMOS and n+ implant over MP. The implants are now drawn as frames under the ring diffusion.

MIM feed spacing
   The top-plate feeds of the MIM capacitors sat 1.34 um and 1.2 um from the capacitor, against rules capm.11 and capm.2b. They are now placed 1.65 um away.

Tap strips past the well
   The n-well tap strips ran past the end of their well. The wells now extend to the ends of the strips.

Ready time after extraction
   The extracted ready sensors took 34.9 ns at tt, 48.7 ns at ss_cold and 31.2 ns at ff_hot against 10.2 ns on the schematic, because their 1.5 to 2 uA bias sources charged about 17 fF of sense wire. The sensors now sit beside their low-voltage halves, which halved the wire, and their bias devices are 2 um long instead of 8 um (10 uA from VPWR and 6 uA from VDD at tt). The worst set-or-reset-to-ready time on the extracted core was then 20.0 ns at ss_cold (block bench ``ps_timing``). The gate bars and trunks of the output devices drawn as rows (below) add wiring to each gate and slow the turn-on edges, and the worst is now 22.5 ns, MP's turn-on at ss_cold, against the row's 25 ns.

One transient in bench core
   A second transient after ``alter`` hung, because d_cosim cannot restart its simulator. Bench ``core`` makes its 90% wave in the same transient through a kit XOR gate.

Metal of the output straps
   The first drawing gathered MP's and MN's 200 um source and drain straps in m1 into m2 buses at their ends, about 1.2 Ohm in series with MP and 3 Ohm with MN against the 2.5 Ohm on-resistance budget, and the capacitance-only extraction did not show it. PVDD, OUT and PGND now run as 2 um stripes in m2 to m4 across the fingers, alternating between each device's two nets with a via column on every strap of the same net, into one plate per net in m2 to m5 that carries the pin on m5. ``make resistance`` (``layout/resistance.py`` on the drawn GDS, with the kit's sheet and via resistances from its Magic technology file) gave 0.040 Ohm from PVDD to OUT and 0.086 Ohm from OUT to PGND, and gives 0.037 Ohm and 0.064 Ohm for the rows of short fingers drawn now. This metal is not in the simulated netlist, which is extracted with capacitance only. It is under 4% of the on-resistance budget.

Via arrays where a stripe meets its plate
   A stripe and its plate each drew via2 and via3 cuts at their own pitch, and where they met the cuts merged into shapes that broke the via width and spacing rules in both decks. A stripe's cuts now stop 0.1 um short of its plate. Clipping m2 at the channel's track band left slivers under 0.5 um that were dropped while their via2 cuts stayed, so m2 is drawn as a region less the band, with the band's ends in the gaps between stripes.

Resistance extraction of the output fingers
   Magic's ``"rc"`` extraction gave 60,054 resistors and took bench ``core`` from 0.66 s to over 25 s of CPU a carrier cycle (that run was stopped after 1,000 s). It puts each 200 um finger's terminal at one point and adds the diffusion and its contacts as resistors, which the kit's transistor model already holds, so its 0.34 and 0.39 Ohm count the diffusion twice. The core keeps the capacitance-only extraction.

Driver fingers and latch-up rules
   Fingers of 20 to 22 um in the driver output devices tripped Magic's latch-up rules LU.2 and LU.3, so the drivers keep the narrower fingers of the first drawing.

Gate resistance of the output devices
   MP's and MN's 200 um fingers were joined by a poly bar at each end and contacted only at the bars' ends, about 560 Ohm of gate for MP and 580 Ohm for MN from the kit's sheet values, which the capacitance-only extraction leaves out. With 560 and 580 Ohm in series at the device gates in a copy of the merged extraction (``python3 layout/series_gate.py --ohms 560 580 ff_hot``), bench ``core`` rejected an edge at both carriers at ff_hot, because MP's drive at the device rose to 1.09 V while MN was on and MN's to 2.02 V while MP was on. MP and MN are now 320 and 100 fingers of 10 um in 20 rows, 16 and 5 a row. A poly bar runs between the rows and above and below them, each contacted along its whole length and strapped in m1 into a 4 um trunk beside the device, so that no point of a finger is more than about 5 um of poly from a contact. The gate tracks are 2.5 um wide, in m2 and m3 where they cross the output devices through an empty row slot, and the devices that drive the gates open the rows next to the output devices. Every finger of a device is drawn alike, so the merged netlist still holds one XMP and one XMN.

   ``make resistance`` gives each gate's resistance from the drawn layout: the gate current enters every finger along its channel in proportion to its area and leaves at the source and drain contacts of the drivers on one side, through poly, licons, li, mcons and the metals at the kit's values. The test in ``tests/test_resistance.py`` measures one finger contacted at one end, whose far end sits at half the finger's resistance and whose power-equivalent resistance is a third of it, plus the contacts and wire.

   .. list-table::
      :header-rows: 1

      * - Gate
        - From the drivers that hold it off
        - From the driver that turns it on
      * - MP (gate_p)
        - 4.21 Ohm to the farthest finger, 3.63 Ohm power-equivalent (XPE, XPH, XHOLD_P)
        - 6.71 Ohm, 6.13 Ohm (XNON)
      * - MN (gate_n)
        - 4.86 Ohm, 3.94 Ohm (XNE, XNH, XHOLD_N)
        - 12.76 Ohm, 11.84 Ohm (XPON)

   The turn-on drivers are single fingers of about 6 um, whose own straps and single feeds set most of their figure, against about 1 kOhm of their channel. ``python3 layout/series_gate.py tt ss_cold ff_hot`` runs bench ``core`` on a copy of the merged extraction with the larger figure of each gate, 6.71 Ohm and 12.76 Ohm, in series between its drivers and its device, with the ready sensor and the bench's probe on the device side. No edge turned a device back on. The largest drive of each device while the other was on stayed under a fifth of the bench's 1 V threshold:

   .. list-table::
      :header-rows: 1

      * - Corner
        - Dead time, both carriers
        - MP's drive while MN is on
        - MN's drive while MP is on
        - Same without the resistors (bench ``core``)
      * - tt
        - 47.38 to 49.50 ns
        - 0.145 V
        - 0.072 V
        - 47.41 to 49.51 ns, 0.128 V, 0.058 V
      * - ss_cold
        - 52.36 to 54.85 ns
        - 0.124 V
        - 0.059 V
        - 52.30 to 54.85 ns, 0.110 V, 0.048 V
      * - ff_hot
        - 42.12 to 43.99 ns
        - 0.194 V
        - 0.093 V
        - 42.14 to 44.01 ns, 0.170 V, 0.076 V

Ready sensors at the gates' far end
   The ready sensors took their gate from the driver end of 130 to 160 um tracks, so with resistance in the gate they saw the gate move before the device did. Each sensor now has a track of its own from an m1 line beside the device's trunk, which joins the trunk only at the last bar, 126 to 130 um from where the drive tracks land. In the capacitance-only extraction the gate is one node, so the sensors and bench ``core`` read the same voltage as the device. In the copy that ``layout/series_gate.py`` writes, the sensor's gate and the net that bench ``core`` probes are on the device side of the resistor.

Gate trunks beside OUT
   The first drawing of the rows put both trunks on the devices' right, where MP's trunk lay under the OUT plate, and the extraction gave 464 fF from gate_p to OUT against 151 fF before, added to MP's Miller capacitance. Each trunk now faces its own device's source plate, MP's on the left towards PVDD and MN's on the right towards PGND, and the source plates end short of the trunks, which only the stripes cross. Narrowing the trunks from 8 to 4 um took a further 120 fF off gate_p and 120 fF off gate_n and added 0.5 Ohm to each gate's figure. Gate_p has 192 fF to OUT and 424 fF to PVDD, and gate_n 68 fF to OUT and 194 fF to PGND.

Latch-up distance beside the trunk
   With MP's trunk and hold resistors on one side of its diffusion, the far edge of each row sat 15.1 um from the other side of its well ring, against Magic's LU.3 limit of 15 um. That side of the ring now keeps 0.3 um from the row's poly bar.

Guard ring ties
   The guard rings were tied to their supplies by one via (MP's p ring, MN's n-well ring), two (MN's p ring) or none (the block's ring), and LVS cannot see a missing tie because Magic joins taps through the substrate. The output devices' rings are now 2 um wide, and every ring side that no plate covers has m2 over it with a via array along its whole length: MP's well ring into the PVDD plate, which also covers its left side, the p rings and the block's ring into VSS plates in m3 above and below the whole layout, and MN's n-well ring into a VPWR rail in m2 beyond the outer rings. VSS and VPWR have their pins on these plates, which reach the channel's tracks at the right end of the layout. The sides under the OUT and PGND plates have only their own m1, about 15 Ohm along a 233 um side that is tied at both ends. ``layout/power_stage.py`` prints the vias of each tie:

   .. list-table::
      :header-rows: 1

      * - Ring
        - Supply
        - Vias
      * - MP's well ring
        - PVDD
        - 5,700
      * - MP's p ring
        - VSS
        - 1,488
      * - MN's p ring
        - VSS
        - 576
      * - MN's n-well ring
        - VPWR
        - 828
      * - The block's ring
        - VSS
        - 2,382

Latches beside MN
   The level-shifter latches, whose keepers are 0.42 um wide, sat about 55 um from MN's OUT diffusion with only p+ rings in between, and a p+ ring collects none of the electrons that OUT injects below ground. The rows now open with the gate drivers and end with the level shifters and the ready sensors, so the nearest latch device is 117 um from MN's OUT diffusion. MN's n-well ring on VPWR, which does not carry the output stage's current, is the collector between MN and the rest of the layout, now 2 um wide and tied along its top and bottom.

Bench core on every finger
   The rows of short fingers raise the extraction from 100 to 499 MOSFETs, while the merged netlist that the whole channel simulates stays at 62. On the extraction finger by finger bench ``core`` took 2.7 s of CPU a carrier cycle at tt, against 0.62 s on the merged netlist, with dead times within 0.15 ns of each other. ``signoff/power_stage.toml`` now simulates the merged netlist as well.

Transconductor, OTAs and integrators
------------------------------------

Mirror in the transconductor's signal path
   The first transconductor subtracted half-copies of the two follower currents. Mismatch of the low-threshold PMOS mirrors in weak inversion spread the gain by about 2% a sample, which would break the gain row with mismatch. The positive follower's current is now folded straight into IOUT, so no mirror sits in the signal path and mismatch moves only the offset.

Output resistance at 85 C
   A plain NMOS cascode at IOUT = 0.33 V sat near triode and gave 9 to 30 MOhm. The cascode is now gain-boosted. The booster needs a normal-threshold PMOS input pair, because a low-threshold pair went into triode under the boosted gate.

Follower gate range
   An NMOS follower driven by an NMOS-input error amplifier failed at high input levels, because the amplifier's output cannot go below its own tail voltage. The follower is a PMOS that sources from the folding node.

Folding source
   The folding source's drain moved with the folded current and gave 3 to 5% of gm error, and a cascode did not fit at ss_cold. A booster now holds the folding node at a replica voltage.

OTA common-mode rejection
   The first OTAs reached only 61 to 64 dB of CMRR because the mirror load and the output device had different lengths and current densities, which left the first stage 0.16 V off the diode node. The output device is now built from load units at the same length and density.

First OTA gain into R2
   At 800 kHz the 68 kOhm of R2 in parallel loaded ota_p and cut its gain in place. The input pair and load are longer, the driver works in weak inversion, and the output stage carries 33 uA.

First integrator preset
   The VCM and V1REF dividers cannot carry the current of R1, R3 and the transconductor. While PRESET is high, ota_p follows V1REF and drives VG1 through a switch, its output is disconnected from V1, and V1 is held at VCM.

Follower headroom at full scale
   With ss transistors at -20 C, VDD at 1.62 V and VPWR at 5.5 V, full scale is 0.69 V each way and INP reaches 1.24 V. The positive follower's PMOS (xmp) sources from the folding node, 0.24 V below VDD, and needed 0.79 V of gate drive at 6.75 uA, and its gate was the amplifier's output itself. At full scale the input device had 10 mV across it (39 mV at +0.5 V), APP lagged INP by 77 mV, and the average transconductance from zero to full scale read 9.4% low against 1/R_E (``gm_dc.gm_fs_err_pct``). The amplifier's output now drives xmp's gate through a native follower (nfet_05v0_nvt, w = 40 um, l = 0.9 um, 1 uA), and the diode of its mirror load gets the same follower, so both loads keep one drain voltage and the systematic offset is unchanged. A native's gate-source voltage falls with temperature as the PMOS loads' does: the shift is 0.21 to 0.23 V at ss and -20 C, where the input device now keeps 0.15 V at full scale, and 0.14 to 0.17 V at ff and 85 C, where the loads' own gate drive is only 0.33 V and the low end of the input still leaves them 0.13 V. The followers' pole took the follower loop's margin at ff_hot from 56.7 to 48.1 degrees, and a Miller zero resistor of one unit (25 kOhm, from 17 kOhm) brought it to 57.5 degrees. The followers draw 2 uA, and bench ``iq`` at tt reads 0.345 mA against 0.340 mA before this change and the converter's below. ``gm_dc`` now reads -0.22% at this crossing and -0.16, -0.18 and -0.53% at tt, ss_cold and ff_hot, and its systematic offset is 0.74, -0.87 and 2.23 nA. ``python3 benches/blocks/offset_sigma.py 40`` gives a sigma of 18.3 nA, against 17.5 nA from the same command before. The added devices change every sample's draw, so the two sets cannot be compared sample by sample, and the difference is within the spread of a 40-sample estimate. A 5 mV shift on either native follower moved the offset by 0.2 nA.

Bias, carrier and comparator
----------------------------

PMOS thresholds at ss_cold
   Regular pfet_01v8 diodes needed 1.1 to 1.35 V at ss_cold and 1.62 V, which left the mirror nodes at 0.27 to 0.51 V. The mirrors and bias diodes are pfet_01v8_lvt.

Converter output range
   With a low-threshold PMOS input pair the converter's amplifier could not reach V1REF plus the follower's gate voltage, so Rc was held at 0.536 V instead of 0.593 V at ff_hot. A regular-threshold input pair with a low-threshold follower fixed it.

Converter input range at VPWR 5.5 V
   The regular-threshold PMOS pair needed about 1.15 V of gate drive with ss transistors at -20 C. With V1REF at 0.59 V (VPWR 5.5 V) and VDD at 1.62 V its tail kept 12 mV (145 mV at ss_cold), the converter's unity gain fell from 3.3 to 0.40 MHz, and Rc sat 4.7 mV below V1REF. The pair is now native NMOS (nfet_05v0_nvt, w = 20 um, l = 2 um) on a low-threshold PMOS mirror, with a 1 uA NMOS tail fed from the carrier's IB. Its gate-source voltage of about 0.2 V leaves the tail 132 mV at the lowest V1REF (0.32 V at ss_cold), and the output can reach a follower's gate voltage above V1REF at every corner. The tail costs 1 uA more. ``carrier_dc`` prints the tail's drain-source voltage (``conv_tail_mv``) and Rc's voltage against V1REF (``conv_err_mv``), and at the crossing they read 354 mV and -0.97 mV, with a unity gain of 6.2 MHz.

Trim switch leakage at 85 C
   Low-threshold PMOS switches of L = 0.35 um leaked 0.2 uA when off at 85 C and squeezed the trim range to 0.81 to 1.13. At L = 2 um the leakage is 0.9 nA. NMOS switches were too weak to pass about 1 V at VDD = 1.62 V, so the switches are PMOS with their own inverters.

Trim range over R and C
   At 27 C and nominal supplies, the carrier current that puts the triangle on target differs by a factor of 1.69 between low R and C and high R and C, because Rc and C2 follow their corners (sheet resistance +13.8% and -14.8%, MIM capacitance +11.5% and -11%), and the transistors add about 1%. With 22 fixed units and 59 reference units the high-R-and-C corners needed code 15.6 to 16, so ss_cold ended at code 15 with 1.8% left and ff with high R and C at 5.9%. A linear 4-bit DAC whose step is at most 3.5% of the code-8 current spans at most (1 + 7 x 0.035)/(1 - 8 x 0.035) = 1.73, so the spread leaves little room at either end whatever the sizes. The DAC now has 21 fixed units (span 1.71, steps of 3.4%) and the reference 55 units. The triangle then goes as (21 + code)/29 of its value at code 8, and at 27 C the target lies at code 14.1 to 14.5 for high R and C and at code -0.1 to 0.4 for low R and C, where code 0 is within 0.7% of it (trim bench at the three corners and the five crossings of ``make crossings``). The typical corner trims to code 7, and code 8 reads 4.5% high there. Over 8 fixed-seed mismatch samples at tt (``signoff sim signoff/receiver_driver.toml trim --corner tt --samples 8 -j 2``) the trimmed triangle is within -0.75 to +1.26% and the untrimmed sigma is 1.2%.

Comparator offset from its output inverter
   A plain output inverter switched away from the gain stage's balance point and gave 0.5 to 1.2 mV of offset, 6 ns at 0.2 V/us. The output inverter now copies the gain stage's bias, so it switches where that stage balances.

Ratio devices drawn with m or nf
   With ``m=`` every copy shared one mismatch draw and the untrimmed triangle sigma came out at 7.7%. With ``nf=`` the kit scales its corner threshold shift with the total width, which gave 3.5% trim steps and 1.2% of up and down mismatch at ss_cold. The ratio devices are single-finger units of one size, and the untrimmed sigma is 1.7%. A group of units is simulated as one instance with both ``m`` and ``mult`` (see Simulation cost), which gives each group its own draw scaled by the root of its count.

Carrier edge step on V2
   V2 stepped outward by 88 to 201 mV at each carrier edge and recovered in about 100 ns, because the carrier current reverses at VG2 faster than ota_n can follow through C2, and its output stage (about 122 uS) took the whole step of current. The carrier now has a second pair of up and down sources on the same mirrors, which inject the opposite current into V2 in step with the main pair, so ota_n's output current stays constant across an edge. In preset, with V2 shorted to VG2, the two cancel. The step is 1.4 to 5.3% of the triangle amplitude over the three corners and both carriers (bench ``trim``), at the cost of 11.6 uA at 3.6 V.

Step readout and the time step
   A sub-nanosecond coupling glitch of the steering switches read 7.2 mV at the trim bench's 1.25 ns step and 4 to 5 mV at 0.1 to 0.25 ns. The comparator cannot follow it (10 to 12 ns delay), so the step is read from V2 averaged over 5 ns.

VCM disturbed at enable
   During preset ota_p drives VG1 up with V1REF while VPWR ramps, and C1 coupled that into V1, which was held at VCM through a switch. The 100 kOhm VCM divider took C1's charge, so VCM peaked at 0.969 V and was still 19 to 24 mV off when the preset released. V1 is now held at V2, which ota_n holds at VCM, and VCM is within 0.02 mV at release (bench ``ref_settle``, every corner).

V2 preset level
   The 2 kOhm preset switch across C2 carries the carrier current while the carrier is held, which left V2 about 10 mV high. The switch is four times wider (about 500 Ohm).

   With ss transistors at -20 C, VDD at 1.62 V and VPWR at 5.5 V the switch is about 1.2 kOhm and carries 8.1 uA, and V2 read 9.44 mV against the row's 8 mV. The switch is twice as wide again (w = 16 um, 150 Ohm at tt and 520 Ohm at ss_cold from an operating point of the switch alone), and V2 reads 4.50 mV there, 0.84, 2.41 and 1.02 mV at tt, ss_cold and ff_hot (``signoff sim signoff/receiver_driver.toml ref_settle --corner tt,ss_cold,ff_hot --samples 0``, and ``--corner ss_cold --at vpwr=5.5``). The phase margins of bench stab at the three corners read as before, the least 53.6 degrees (sink booster, ff_hot) and 64.3 degrees for the second integrator's preset loop.

Resistor ratio matching
   The 11-unit legs, R3 and the lower leg of the V1REF divider, set most of the ratio error (ratio sigma 0.101%, 151 uV at OUT a sigma for a 300 mV rail step). Each is now three parallel strings of 33 units, the same resistance at nine times the area, and the ratio sigma is 0.0457%. R1 is unchanged, so its capacitance does not move the loop.

Cell netlists for a bench's own subcircuit
   Bench ``stab`` instantiates only ``gm_input_core``, for which no cell netlist is supplied, so the deck includes the cell file itself.

Whole channel
-------------

Logic running ahead of the analog solver
   With the logic's clock inside its d_cosim wrapper, a state change between two timepoints made d_cosim cut the step back to the change, and when the solver then rejected that shorter step the logic was already past it. Icarus reported a time reversal, which voids the run. The logic's output delay in d_cosim now equals the largest timestep of every whole-channel deck (10 ns), so an output never cuts a step. The delay adds 10 ns to every handshake path in simulation. That leaves 19 ns for the power stage to answer within a two-clock wait, against the 14 ns it takes at ss_cold in block bench ``ps_timing``.

DC block charged by the operating point
   The operating point found the filter and the DC block's inner node floating, so the 47 uF started with about 1.4 V across it and drove 45 mA through the receiver for the whole run. The idle current read 22.9 mA. Each deck now gives the DC block's inner node its starting voltage, and the idle bench lets the DC block's return follow the filter's 20 us average, so that no DC current flows whatever the output offset. The idle current then read 0.67 mA.

Output offset
   The transconductor's output offset current, about 80 nA at tt, moves the output by -79 mV through R1. The 10% test point then sits at 7.9% duty, where a pulse at 800 kHz (99 ns) is at the shortest the handshake can make, and pulses are dropped.

Transconductor output offset, fix
   The offset came from matched devices running at different drain voltages. The NMOS unit that sets the PMOS unit current through the replica sat at 0.45 to 0.99 V against 0.29 V for the follower sinks it is compared with, so each PMOS unit ran 13 to 55 nA high, counted twice. The follower loops added 12 to 17 nA because their loads and followers sat at different voltages and widths. The reference unit now has its own cascode, the PMOS units sit at 0.22 V of drain-source voltage with long replica cascodes, the followers are built from fingers the size of their loads, and the boosters' loads sit near the gates they drive. The systematic offset in block bench ``gm_dc`` is 0.7 nA at tt, -0.8 nA at ss_cold and 1.7 nA at ff_hot.

Transconductor offset from mismatch
   With the systematic offset gone, mismatch still gave 85.7 nA of sigma over 40 samples at tt (about 70 mV at OUT a sigma), and in the loop's mismatch samples a part at three sigma held no pulse in some periods at the 90% point. The shares were found by putting a threshold shift on each device in turn, weighted by the kit's mismatch constant over the root of its area. The largest went to the low-threshold PMOS units (folding sources, replica units and the sink feeds), whose kit constant is 10.9 mV um against 5.86 for the regular-threshold PMOS. These units are now regular-threshold devices of w = 96 um, l = 16 um, the replica reference is two NMOS units into two PMOS units, the NMOS reference family and the output sinks are larger and kept in weak inversion at their 0.15 V drain voltage, and the positive input loads each have their own degeneration string. ``python3 benches/blocks/offset_sigma.py 40`` (40 fixed-seed samples of ``gm_dc`` at tt) gives a sigma of 17.1 nA, a fifth of before. The quiescent current rises by 1.9 uA. In 12 fixed-seed mismatch samples of bench ``loop`` at tt and 400 kHz (``signoff sim signoff/receiver_driver.toml loop --corner tt --samples 12 --at fsel=0``) the 10% and 90% points sat at 8.93 to 10.81% and 88.80 to 90.63% duty (sigma 0.58 points, against 10.03% and 89.92% without mismatch), every window held 100 pulses, and the gain error was -0.26 to +0.05%. Three sigma puts the 90% point at 91.7%, below the 92.6% where the earlier sample dropped a pulse.

Start-up of the transconductor's unit gates
   The larger units put about 100 pF on the PMOS unit gate (pg) and 40 pF on the sink gate (mg), and their replica currents took 12 us to slew them after VDD rose at ss_cold. In bench ``startup`` the first enable, 5 us after VDD settles, then released the presets onto a transconductor that was still starving its units: the 4-cycle mean of OUT stood 390 mV (400 kHz) and 789 mV (800 kHz) from its final value and took 7 and 10 cycles to settle, against 78 mV and 4 cycles before. Each gate now has a pull of about 100 uA that holds while a detector copy of its units carries less than a quarter of their current, and lets go about 70 mV short of the operating point. pg and mg then settle within 2 mV 6 us after VDD at ss_cold, and the first enable gives 78 and 90 mV and 4 and 5 cycles. The detectors draw 1 uA, and in operation the pulls are off, so ``gm_dc`` and ``stab`` read as before.

Booster loops loaded by long current sources
   The first larger current sources ran just above their saturation voltage (sinks of w = 24 um, l = 20 um at 0.15 V, PMOS units of l = 16 to 20 um at 0.22 V), which put 0.3 to 0.8 pF of gate-drain capacitance on the folding and sink nodes and cut the booster margins to 7 and 15 degrees at tt. The sinks are now wide enough to stay in weak inversion, and both boosters are slower (34 fF became a 12 um square MIM on FOLDAMP, and a 10 um square MIM sits on SINKAMP), so they cross near 2 to 3 MHz. Degenerating the negative follower's source cut that loop to 45 degrees, so the negative side uses larger loads and no resistors. Regular-threshold booster loads could not reach the folding gate level (116 to 153 nA of systematic offset), so they stay low-threshold. The larger input pairs cost 13 degrees of the transconductor's margin, which a 17 kOhm Miller zero resistor (from 12 kOhm) gave back.

R1 C1 of this corner
   Each corrected output mean used a fixed R1 C1 of 22 us, so at ff_hot (17.4 us) and ss_cold (27.1 us) the charge left on C1 at a window's ends read as an output change, and supply rejection read 51.9 and 59.4 dB. The harness now carries a replica of R1 and C1 from the same kit units, measured in every run (21.99 us at tt, 27.08 us at ss_cold, 17.40 us at ff_hot). Under mismatch the replica draws its own sample, not the channel's.

V1 read at one instant
   V1 jumps by about 6 mV at every carrier and output edge, so reading it at a single instant at each end of a window made the corrected mean noisy. V1 is now averaged over a quarter period at each end, and OUT is weighted to match, which keeps the charge balance exact.

Damper charged by a DC step
   A step between DC points charged the 470 nF damper, so load current still flowed when the next window opened and low pulses ran F to D. This was also the cause of the pulses dropped at ss_cold and 400 kHz: the 90% window opened while OUT was still recovering, with 13 to 18 mA flowing into the damper. Every DC point now moves the damper's return with the DC block's, so both start at the point's mean.

Loaded points outside the handshake's range
   The loaded points at 90% and 10% duty with 0.4 VPWR across the receiver lay outside the duty range that the handshake keeps under load (about 11% to 88.7% at 800 kHz), so they skipped pulses and a short window could hold no edge. They are now at 80% and 20%, and the range itself is reported as ``loop.duty_loaded_pct``.

First power-up in bench startup
   While OUT floats at the first power-up, the filter's 100 nF charges through the receiver's 1 mH, so the load is still ringing at the first enable. ``startup.pop_mv`` is therefore read at the EN toggle, where the load is at rest.

Idle current read during the filter's ring
   The filter rings at about 40 kHz after enable, and an idle window starting 17 us after enable read 0.91 mA. The window starts 40 us after enable.

Simulation cost
---------------

Parallel units simulated one by one
   Device evaluation is two thirds of a whole-channel run's CPU, and the channel held about 360 MOSFETs, 103 of them unit devices of the carrier's mirrors and 38 parallel fingers of the extracted core. Each group of parallel units of one size is now one instance with ``m`` for its current and ``mult`` for its mismatch, which the kit divides by the root of ``mult``, so a group carries the summed units' statistics. This applies to the carrier's mirror and DAC groups and to the transconductor's unit groups, and ``layout/merge_parallel.py`` merges the parallel fingers of Magic's extraction of the drawn core into the netlist that the whole channel simulates (100 MOSFETs became 62; the core drawn in rows of short fingers extracts as 499, which merge into the same 62). On a 40 us loop run at tt the output edges moved by under 0.1 ns and the CPU fell by 35%. The untrimmed triangle sigma stayed at 1.7% over 8 trim samples. The three parallel strings of R3 and of the lower V1REF leg are simulated as one string of units with ``m`` and ``mult`` of 3, the same to first order in mismatch, which removed 264 nodes. ``make resistor-sigma`` then gave a ratio sigma of 0.0432% (divider 0.0322%, string 0.0319%), 64.8 uV at OUT a sigma, three sigma 194 uV (63.8 dB), and a worst sample of 204 uV (63.4 dB).

Trim search
   The trim bench bisected the codes at 27 C: both ends and four codes between, then the chosen code and code 8 at the corner, eight simulations a run over 14 runs in CI. The carrier's current is a number of fixed units and one unit a code (``carrier_units`` in ``benches/trim.py``), so the amplitude at code 8 predicts the code; the search now measures code 8, then the predicted code, takes secant steps on the amplitude while they move by more than one code, and walks one code to close the bracket. ``signoff sim signoff/receiver_driver.toml trim --corner ss_cold --samples 0 -j 2`` chose the same codes with the same figures in six simulations a run, and its CPU fell from 89.0 to 55.6 s. At tt the search and the corner share their conditions, so a run takes three.

Where a loop run's CPU goes
   A 60 us run of bench loop at tt and 400 kHz (24 carrier cycles, reltol 5e-4, with ``rusage all`` added in a scratch copy of the deck) took 10,855 timepoints, 1,267 of them rejected, and 48,724 Newton iterations, 4.4 a timepoint, on 2,327 circuit equations. Loading the devices took 65% of its 42 s and factoring the matrix 17%. The same run with abstol 1e-10 and vntol 1e-5 took 48,324 iterations, so the iterations are not set by the small currents of the bias network. Of about 450 timepoints a cycle, about 250 are the logic's 10 ns step (below).

Step limit of the logic
   d_cosim cannot take back a step of Icarus, so the logic's output delay and the largest timestep are both 10 ns, and about 250 of a loop cycle's 350 timepoints at 400 kHz and reltol 1e-3 come from that limit. A 40 ns delay and step saved 11% and would add 30 ns to every handshake step, so it was not taken. A 40 ns step with the 10 ns delay stops with a time reversal in Icarus.

CI time on a slower host
   A clean CI run of commit 3368053 on an 8-core host of this kind, with one other simulation beside it, took 50 minutes and 312 CPU-minutes, where the README recorded 110.7 CPU-minutes for the same circuit, and bench loop's 800 kHz runs took 1,315 to 1,542 s of analysis each, near signoff's default limit of 30 minutes a run. In this session ``time make test`` on a clean clone of commit e076fa9 (the same circuit and benches as 3368053, with later changes to documents, a comment and one equivalent comparison in ``benches/trim.py``) took 17.1 minutes and 104.3 CPU-minutes (103.0 user, 1.3 system) on 8 cores, of which the whole-channel runs' analysis was 91.6 minutes: loop 55.5 (41.1 nominal, 14.4 in four mismatch samples), startup 22.5, psrr 9.9, eff 1.9, sine 1.3 and iq 0.5. The levers below were each run against reltol 1e-4 (Solver settings has the comparisons).

   The duty ramps of bench loop at 800 kHz, which only report the duty range under load, moved to ``make duty-range`` (``--at ramps=1``), which cut 40 us from the 488.5 us of an 800 kHz run. The 35 us of recovery before each DC window at 800 kHz stayed, because it is not the ramps that need it. A copy without it held 97 and 98 pulses of 100 at ss_cold and 800 kHz, and 97 and 98 at reltol 1e-4 too, on the circuit before the redrawn core, and 98 and 99 on the redrawn core with the DC block following its own voltage; the duties showed a pulse skipped and the next one doubled near the shortest pulse for up to 60 us after a loaded point. Taking the DC windows first and the loaded points last was tried at tt and 800 kHz: the step from 90% to 10%, even as a 10 us ramp, left the loop dropping pulses until 37 us after the ramp began, so it saves nothing. The mismatch samples judge only the gain; ending a sample after its DC windows would need the loaded points moved after them, as above, and shortening a sample's loaded points to a few microseconds would save about 5% of a sample, so neither was taken.

   Running the dead-time edges at a tight tolerance while the windows run loose was tried three ways. A second analysis in the same deck does not work with the logic: after ``reset`` a second transient of bench core ran, but d_cosim does not restart its Icarus run, and OUT rose 206 times in 25 us. A cap on the time step with gear at reltol 1e-2 reads the edges better the finer the cap, at a cost: at ss_cold and 800 kHz a 5 ns cap read the least falling dead time 3.9 ns low in 234 s of analysis, and a 2.5 ns cap 0.28 ns low in 361 s, against 323 s for the trapezoidal method at reltol 5e-4 with the 10 ns step; those two runs were on the circuit before the redrawn core and the transconductor's follower shift, and on the circuit as it now stands the 2.5 ns cap read every edge of the short windows 0.6 to 1.2 ns (rising) and 1.8 to 2.2 ns (falling) low against reltol 1e-4, which is a bias of the method and not of the sampling. The third way is taken: ``benches/loop.py``, a command bench, runs the deck ``benches/loop.sp`` twice at each corner, part 0 with the 100-cycle windows under gear at reltol 1e-2 and part 1 with the loaded points and 10-cycle DC windows, without the 800 kHz recovery, under the trapezoidal method at reltol 5e-4. Dead times and through-current come from part 1, and every other figure from part 0; a mismatch sample runs part 0 alone. At tt and 400 kHz the two parts took 233 and 121 s of analysis against 403 s for one run at reltol 5e-4, and at ss_cold and 800 kHz 197 and 136 s against 413 s.

   The logic's 10 ns step was not tried again. A longer step needs a longer output delay of the logic in d_cosim (see Step limit of the logic), which already leaves only about 16.5 ns of the two-clock wait for the power stage to answer in simulation (see Whole channel at the fifth crossing).

   Bench psrr reads its two windows over 10 carrier cycles in place of 20. The R1 C1 correction makes each window's mean exact by charge balance, and at the three corners and in the four mismatch samples the 10-cycle windows read within 12.1 uV of the reference, against allowances of 23 to 30 uV (see Solver settings), at 61 to 74 s of analysis a run against 84 to 87 s.

Solver settings
---------------

Each whole-channel bench and bench ``core`` takes the cheapest solver settings whose figures stay within a tenth of each row's margin of a reference run with the default trapezoidal method, reltol 1e-4 and the Sparse solver. Both runs were made at tt and 400 kHz on the extracted core with ``python3 benches/compare_settings.py BENCH tt 0`` (for bench ``core``, with ``signoff/power_stage.toml`` as fourth argument). The other candidates ran from copies of the decks that differ only in their ``.options`` line. The runs were made before the folding booster's 34 fF capacitor was added, which moves no operating point, except the taken loop settings' run, which is the CI run at tt. CPU is the analysis time for each carrier cycle.

.. list-table::
   :header-rows: 1

   * - Bench
     - Settings
     - Figures against the reference
     - CPU (s a cycle)
     - Taken
   * - loop
     - reference
     - gain error -0.387%, rising dead time 47.83 to 49.58 ns, falling 46.11 to 47.68 ns, triangle ratio 3.396, 100 pulses, no through-current
     - 5.61
     -
   * - loop
     - gear, reltol 1e-2, KLU
     - gain error -0.382%, rising dead time from 44.65 ns (3.18 ns low), falling from 41.54 ns (4.57 ns low); dead times scatter by 3 ns from edge to edge, against 0.2 ns in the reference
     - 1.34
     - no
   * - loop
     - gear, reltol 1e-2, KLU, trtol 2
     - falling dead time from 43.21 ns (2.90 ns low)
     - 1.96
     - no
   * - loop
     - gear, reltol 3e-3, KLU
     - rising dead time from 45.46 ns (2.37 ns low), falling from 43.99 ns (2.12 ns low)
     - 1.67
     - no
   * - loop
     - trapezoidal, reltol 1e-2, KLU
     - rising dead time from 45.01 ns (2.82 ns low), falling from 43.08 ns (3.03 ns low)
     - 1.47
     - no
   * - loop
     - trapezoidal, reltol 1e-3, KLU
     - gain error -0.384%, rising dead time 47.71 to 50.01 ns, falling 44.72 to 47.82 ns, triangle ratio 3.395, 100 pulses, no through-current (the CI run at tt, with the folding booster's capacitor)
     - 2.96
     - yes
   * - psrr
     - reference
     - 91.40 dB, offsets 0.248 and 0.256 mV
     - 5.49
     -
   * - psrr
     - gear, reltol 1e-2, KLU
     - 66.37 dB
     - 1.35
     - no
   * - psrr
     - gear, reltol 3e-3, KLU
     - 81.17 dB
     - 1.88
     - no
   * - psrr
     - gear, reltol 1e-3, KLU
     - 98.50 dB
     -
     - no
   * - psrr
     - trapezoidal, reltol 1e-3, KLU
     - 94.07 dB (2.67 dB against a tenth of 3.14 dB), offsets 0.251 and 0.257 mV
     - 2.55
     - yes
   * - startup
     - reference
     - settling 4 cycles, largest disabled drive 0.147 V, no through-current, enable step 90.57 mV, pop 8.8 to 33.7 mV
     -
     -
   * - startup
     - gear, reltol 1e-2, KLU
     - settling 4 cycles, 0.145 V, no through-current, enable step 90.56 mV, pop 6.7 to 33.0 mV
     -
     - yes
   * - startup
     - gear, reltol 1e-2, KLU, device bypass
     - no enable reached a steady state
     -
     - no
   * - sine
     - reference; gear, reltol 1e-2, KLU
     - gain error 0.386%; 0.532% (0.15 points against a tenth of 0.46)
     - 6.31; 1.66
     - gear
   * - iq
     - reference; gear, reltol 1e-2, KLU; the same with device bypass
     - 0.3457 mA; 0.3440 mA; 0.6512 mA
     -
     - gear without bypass
   * - eff
     - reference; gear, reltol 1e-2, KLU
     - 69.68%; 69.64%
     -
     - gear
   * - core
     - reference; gear, reltol 1e-2, KLU
     - dead time 45.99 to 49.61 ns; 45.33 to 49.67 ns (0.66 ns against a tenth of 1.6 ns)
     - 2.55; 0.85
     - gear

In a mismatch sample bench loop switches to gear at reltol 1e-2, because only the gain row has samples and gear holds the gain within 0.006 points of the reference. The dead times that such a sample prints are not judged by any row. In the CI run this took a sample from about 3.0 to 1.7 s of CPU a carrier cycle.

Device bypass was tried on the first circuit's loop bench (schematic core, gear, reltol 1e-2, KLU). It halved the CPU again but moved the gain error from -0.390% to -0.561%, more than a tenth of its margin, and it broke the idle current and the start-up settling above, so no bench uses it.

The CI run with those settings took 201 CPU-minutes. The second comparison below was made after the parallel units were merged (see Simulation cost), at tt and 400 kHz with ``python3 benches/compare_settings.py BENCH tt 0``, and ``--candidate`` or ``--no-reference`` for the other rows. Two tolerances were tried on top of the first choice: device bypass, and a charge tolerance (chgtol) of 1e-13 C against the default 1e-14, which stops the local truncation error of the small gate charges in the level shifters and latches from setting the step between edges. Loop and startup were compared before the transconductor's offset fix, psrr on the same circuit, and sine, iq and eff after it, each against its own reference run on the same circuit.

.. list-table::
   :header-rows: 1

   * - Bench
     - Settings
     - Figures against the reference
     - CPU (s a run)
     - Taken
   * - loop
     - reference
     - gain error -0.386%, rising dead time 47.85 to 49.58 ns, falling 46.11 to 47.68 ns, triangle ratio 3.395, 100 pulses, no through-current
     - 1115
     -
   * - loop
     - trapezoidal, reltol 1e-3, KLU, device bypass
     - gain error -0.372%, falling dead time from 44.79 ns (1.32 ns low)
     - 378
     - no, see psrr
   * - loop
     - trapezoidal, reltol 2e-3, KLU, device bypass
     - rising dead time from 44.91 ns (2.94 ns low)
     - 328
     - no
   * - loop
     - trapezoidal, reltol 1e-3, KLU, chgtol 1e-13
     - gain error -0.387%, rising dead time 47.17 to 49.47 ns (0.69 ns low), falling 44.69 to 48.51 ns (1.42 ns low against a tenth of 1.61 ns), triangle ratio 3.394, 100 pulses, no through-current
     - 358
     - yes
   * - loop, mismatch samples
     - gear, reltol 1e-2, KLU, chgtol 1e-13, against the setting above on the offset-fixed circuit
     - gain error -0.133% against -0.139%, duty 10.032% and 89.925% against 10.033% and 89.922%; dead times from 42.28 ns, not judged in samples
     - 199 against 285
     - yes, for samples
   * - psrr
     - reference
     - 89.74 dB, offsets 0.249 and 0.258 mV
     - 247
     -
   * - psrr
     - trapezoidal, reltol 1e-3, KLU, device bypass
     - 45.68 dB, the offset before the step read -1.300 mV
     -
     - no
   * - psrr
     - trapezoidal, reltol 1e-3, KLU, chgtol 1e-13
     - 89.10 dB (0.64 dB against a tenth of 2.97 dB), offsets 0.248 and 0.258 mV
     - 89
     - yes
   * - startup
     - reference; gear, reltol 1e-2, KLU, chgtol 1e-13
     - settling 4 and 4 cycles, disabled drive 0.147 and 0.145 V, no through-current, enable step 86.1 and 87.8 mV, pop 12.6 to 34.1 and 12.9 to 33.8 mV
     - 461; 161
     - gear, chgtol
   * - sine
     - reference; gear, reltol 1e-2, KLU, chgtol 1e-13
     - gain error 0.640%; 0.833% (0.19 points against a tenth of 0.44)
     - 228; 76
     - gear, chgtol
   * - iq
     - reference; gear, reltol 1e-2, KLU, chgtol 1e-13
     - 0.3441 mA; 0.3414 mA
     - 95; 30
     - gear, chgtol
   * - eff
     - reference; gear, reltol 1e-2, KLU, chgtol 1e-13
     - 69.90%; 69.83%
     - 325; 115
     - gear, chgtol

Device bypass skips a device's evaluation when its terminal voltages have barely moved. At reltol 1e-3 it held the loop's figures but moved psrr's output offset by 1.5 mV, so it is used nowhere. Bench core kept gear at reltol 1e-2 without chgtol until the comparison below.

Both comparisons above were made at tt and 400 kHz alone. A run at ss_cold and 800 kHz then read the loop's least dead times about 3 ns low at its setting, so the benches with rows at every corner (loop, psrr, startup and core) were compared again at each corner and carrier, on the circuit as it stands after the transconductor's offset fix, its start-up pulls and the redrawn straps, with ``python3 benches/compare_settings.py BENCH CORNER FSEL`` (``signoff/power_stage.toml`` as fourth argument for core) and ``--candidate`` for each other setting. Up to 30 runs shared the 8 cores at once, so the CPU of these runs is not comparable and is left out. A dead time here is the least over every edge that the bench judges, whose margin is its distance above 30 ns; the greatest dead times sit more than 100 ns below their limit of 160 ns and moved by at most 1.0 ns.

.. list-table::
   :header-rows: 1

   * - Bench, corner, carrier
     - Reference (trapezoidal, reltol 1e-4, Sparse)
     - Trapezoidal, reltol 1e-3, KLU, chgtol 1e-13
     - Trapezoidal, reltol 5e-4, KLU, chgtol 1e-13
   * - loop, tt, 400 kHz
     - gain error -0.1375%, dead time rising 47.83 ns, falling 46.02 ns, triangle ratio 3.396, 100 pulses
     - -0.1375%, 46.64 ns (1.19 low), 44.74 ns (1.28 low against a tenth of 1.60), 3.401, 100
     - -0.1373%, 48.01 ns, 45.28 ns (0.74 low), 3.394, 100
   * - loop, tt, 800 kHz
     - -0.1404%, 47.83 ns, 46.02 ns, 3.362, 100, loaded duty 11.75 to 88.10%
     - -0.1381%, 46.83 ns (1.00 low), 44.30 ns (1.72 low against 1.60), 3.360, 100, 11.72 to 88.09%
     - -0.1432%, 47.77 ns, 45.04 ns (0.98 low), 3.370, 100, 11.69 to 88.10%
   * - loop, ss_cold, 400 kHz
     - -0.1884%, 52.77 ns, 50.62 ns, 3.311, 100
     - -0.1912%, 49.94 ns (2.84 low against 2.28), 47.31 ns (3.32 low against 2.06), 3.303, 100
     - -0.1878%, 52.69 ns, 48.92 ns (1.70 low against 2.06), 3.311, 100
   * - loop, ss_cold, 800 kHz
     - -0.1873%, 52.78 ns, 50.83 ns, 3.178, 100, 13.77 to 86.08%
     - -0.1957%, 49.23 ns (3.55 low against 2.28), 48.70 ns (2.12 low against 2.08), 3.258, 100, 13.82 to 85.99%
     - -0.1932%, 52.70 ns, 48.86 ns (1.97 low against 2.08), 3.192, 100, 13.62 to 86.07%
   * - loop, ff_hot, 400 kHz
     - -0.2069%, 42.87 ns, 41.53 ns, 3.468, 100
     - -0.2067%, 42.91 ns, 41.02 ns (0.51 low against 1.15), 3.466, 100
     - -0.2068%, 43.04 ns, 41.39 ns, 3.468, 100
   * - loop, ff_hot, 800 kHz
     - -0.2034%, 42.91 ns, 41.52 ns, 3.449, 100, 11.30 to 88.54%
     - -0.2095%, 42.69 ns, 40.73 ns (0.79 low), 3.457, 100, 11.22 to 88.53%
     - -0.2071%, 42.92 ns, 41.50 ns, 3.451, 100, 11.27 to 88.54%
   * - psrr, tt, 400 kHz
     - 91.39 dB (the output moved 8.1 uV for the 300 mV step)
     - 88.06 dB (11.9 uV)
     - 90.01 dB (9.5 uV), not taken
   * - psrr, ss_cold, 400 kHz
     - 111.75 dB (0.8 uV)
     - 89.26 dB (10.3 uV)
     - 103.61 dB (2.0 uV), not taken; reltol 2.5e-4 read 103.70 dB (2.0 uV)
   * - psrr, ff_hot, 400 kHz
     - 107.46 dB (1.3 uV)
     - 92.24 dB (7.3 uV)
     - 96.02 dB (4.7 uV), not taken
   * - psrr, tt, ss_cold, ff_hot at 800 kHz (no row)
     - 98.15, 99.63, 105.22 dB (3.7, 3.1, 1.6 uV)
     - 88.10, 89.16, 102.17 dB (11.8, 10.5, 2.3 uV)
     - 103.69, 86.81, 92.92 dB (2.0, 13.7, 6.8 uV), not taken; at tt reltol 2.5e-4 read 101.34 dB

The loop's trapezoidal method at reltol 1e-3 read the least dead times at ss_cold 2.8 to 3.6 ns low and the least falling dead time at tt and 800 kHz 1.72 ns low, more than a tenth of their margins, so the loop now runs at reltol 5e-4, which holds every figure at every corner (worst, the least falling dead time at ss_cold and 800 kHz, 1.97 ns low against 2.08). A loop run at reltol 5e-4 took 378 and 417 s of analysis at ss_cold, against about 370 and 390 s at reltol 1e-3, and 422 and 477 s at tt (``signoff sim signoff/receiver_driver.toml loop --corner CORNER --samples 0 -j 2``, with at most seven runs on the 8 cores). ``trtol`` in an ``.options`` line changes nothing here: the configuration's ``set xtrtol=7`` sets it for the whole circuit when XSPICE devices are present (ngspice prints "Override trtol to 7 for xspice 'A' devices"), and loop runs with trtol 3 and 1.5 at ss_cold gave the same figures to the last digit.

For the mismatch samples, gear at reltol 2e-2 and 5e-2 read the gain error at tt and 400 kHz as -0.1272% and -0.1273%, against -0.1375% in the reference, at about 0.9 times the CPU of reltol 1e-2; the samples keep reltol 1e-2.

psrr's figure at the nominal corners is the output's move of a few microvolts for the 300 mV rail step, and that move scatters with the setting by up to 14 uV, at reltol 5e-4 and 2.5e-4 as at 1e-3, around the reference's own 0.8 to 8.1 uV. Tightening the tolerance does not bring the readings together (at ss_cold and 400 kHz reltol 5e-4 and 2.5e-4 read 103.6 and 103.7 dB against 111.8 dB at 1e-4; at ss_cold and 800 kHz reltol 5e-4 read 86.8 dB, below reltol 1e-3), so in decibels no setting short of the reference stays within a tenth of a margin of 30 to 50 dB, and the reference itself is not converged there. Measured in the output's move, which the row limits to 300 uV, every setting stays within 14 uV of the reference, under a twentieth of that limit. psrr keeps the trapezoidal method at reltol 1e-3. In the mismatch samples, where the row comes nearest its limit, the four samples of the CI's seeds at tt read 73.03, 65.79, 79.62 and 82.32 dB, against 72.56, 66.29, 79.98 and 81.89 dB in the reference (``signoff sim`` with ``--samples 4`` on the reference deck that ``compare_settings.py`` writes), each within a tenth of its margin (the worst, 0.49 dB against 0.63 dB in the second sample).

Startup's gear read the largest gate drive while disabled 0.034 V low at ff_hot, and bench core's gear read the least dead time at ss_cold and 400 kHz 2.34 ns low, both more than a tenth of their margins. Both now use the trapezoidal method at reltol 1e-3 with chgtol 1e-13, which holds every figure at every corner:

.. list-table::
   :header-rows: 1

   * - Bench, corner, carrier
     - Reference (trapezoidal, reltol 1e-4, Sparse)
     - Gear, reltol 1e-2, KLU (startup with chgtol 1e-13)
     - Trapezoidal, reltol 1e-3, KLU, chgtol 1e-13 (taken)
   * - startup, tt, 400 kHz
     - settling 4 cycles, largest drive while disabled 0.1466 V, no through-current
     - 4, 0.1448 V, none
     - 4, 0.1469 V, none
   * - startup, tt, 800 kHz
     - 4, 0.1466 V, none
     - 4, 0.1446 V, none
     - 4, 0.1469 V, none
   * - startup, ss_cold, 400 kHz
     - 4, 0.3632 V, none
     - 4, 0.3569 V (0.0063 low against a tenth of 0.0137), none
     - 4, 0.3609 V, none
   * - startup, ss_cold, 800 kHz
     - 4 to 5, 0.3617 V, none
     - 4 to 5, 0.3549 V, none
     - 4 to 5, 0.3600 V, none
   * - startup, ff_hot, 400 kHz
     - 4, 0.2646 V, none
     - 4, 0.2302 V (0.0344 low against 0.0235), none
     - 4, 0.2474 V (0.0172 low), none
   * - startup, ff_hot, 800 kHz
     - 4, 0.2547 V, none
     - 4, 0.2206 V (0.0341 low against 0.0245), none; gear at reltol 3e-3 read 0.2206 V as well
     - 4, 0.2381 V (0.0166 low), none
   * - core, tt, 400 kHz
     - dead time 46.00 to 49.57 ns
     - 45.07 to 49.64 ns
     - 45.97 to 49.58 ns
   * - core, tt, 800 kHz
     - 45.96 to 49.57 ns
     - 44.63 to 49.56 ns (1.33 low against 1.60)
     - 45.83 to 49.59 ns
   * - core, ss_cold, 400 kHz
     - 50.84 to 54.76 ns
     - 48.50 to 54.60 ns (2.34 low against 2.08); with chgtol 1e-13 47.87 ns; at reltol 3e-3 50.80 ns, at about 1.3 times the CPU
     - 50.43 to 54.81 ns
   * - core, ss_cold, 800 kHz
     - 50.80 to 54.75 ns
     - 49.09 to 54.55 ns
     - 50.58 to 54.79 ns
   * - core, ff_hot, 400 kHz
     - 41.41 to 44.38 ns
     - 41.04 to 44.55 ns
     - 41.39 to 44.39 ns
   * - core, ff_hot, 800 kHz
     - 41.34 to 44.38 ns
     - 40.87 to 44.38 ns
     - 41.33 to 44.39 ns

The comparisons above judged psrr's settings in decibels, where the reference itself moves by tens of decibels at microvolts of output. The row's limit of 60 dB is a move of 300 uV at the output for the 300 mV step, so the rule is applied to the move: each setting's move must stay within a tenth of the reference's distance from 300 uV. On the circuit as it now stands, with ``signoff sim`` on copies of the deck that differ in their ``.options`` line or in the windows' length (three corners at 400 kHz, and ``--samples 4`` at tt):

.. list-table::
   :header-rows: 1

   * - Run
     - Reference (trapezoidal, reltol 1e-4, Sparse, 20 cycles), uV
     - Trapezoidal, reltol 1e-3, KLU, 20 cycles, uV
     - The same over 10 cycles (taken), uV
     - A tenth of the margin, uV
   * - tt
     - 6.13
     - 5.03
     - 0.42
     - 29.4
   * - ss_cold
     - 0.29
     - 10.89
     - 12.33
     - 30.0
   * - ff_hot
     - 2.63
     - 3.57
     - 6.21
     - 29.7
   * - tt, mismatch samples 1 to 4
     - 55.79, 53.29, 29.20, 69.03
     - 57.73, 55.49, 29.13, 66.39
     - 59.82, 54.57, 26.49, 71.00
     - 24.4, 24.7, 27.1, 23.1

Every reading of the taken setting lies within 12.1 uV of the reference, the most at ss_cold, where the reference reads 0.3 uV.

Bench loop now runs as two analyses of one deck (see CI time on a slower host), and each part was compared with its own reference on the same timeline at ss_cold and 800 kHz, the deciding case of the earlier choice, and the windows at tt and 400 kHz, the mismatch samples' case, with ``signoff sim`` on copies of ``benches/loop.sp`` as a plain deck (``--at part=1`` for the edges). A reference at reltol 1e-5 was run for the edges. The dead times' margin is their distance above 30 ns.

.. list-table::
   :header-rows: 1

   * - Part, figures
     - Trapezoidal, reltol 1e-5, Sparse
     - Trapezoidal, reltol 1e-4, Sparse
     - Taken
     - Not taken
   * - Edges, least rising and falling dead time (ns)
     - 52.59, 53.07
     - 52.57, 53.06
     - Trapezoidal, reltol 5e-4, KLU: 52.03 (0.54 low against a tenth of 2.26), 52.07 (0.99 low against 2.31)
     - Gear, reltol 1e-2, 2.5 ns step: 51.60 (0.97 low), 50.90 (2.16 low)
   * - Windows, gain error, periods with one pulse, loaded periods without one, receiver current against ripple, triangle ratio
     -
     - -0.1720%, 100 and 100, 0, 8.35%, 3.297
     - Gear, reltol 1e-2, KLU: -0.1555% (0.017 points against a tenth of 0.18), 100 and 100, 0, 8.44% (0.09 against 0.17), 3.297
     -
   * - tt, 400 kHz: windows, the same figures; least rising and falling dead time of the 100-cycle windows against the edges part
     -
     - -0.1563%, 100 and 100, 0, 3.44%, 3.526; 47.53 and 47.70 ns
     - -0.1498% (0.007 points), 100 and 100, 0, 3.46%, 3.522; edges 47.29 and 46.55 ns (1.15 low against a tenth of 1.77)
     -

The reference at reltol 1e-4 reads the edges within 0.02 ns of reltol 1e-5, so it is converged there. On the circuit before the redrawn core, with the whole timeline in one run, reltol 1e-5 read the least falling dead time 0.25 ns above reltol 1e-4 (50.87 against 50.62 ns), and the setting of that time, the trapezoidal method at reltol 5e-4, read it 2.13 ns low against 1e-5, a hair beyond a tenth of its margin (2.09 ns); its 10-cycle DC windows, which now hold the edges without the recovery, read it 0.99 ns low.

Resistor ratio sigma
--------------------

``make resistor-sigma`` runs ``signoff sim signoff/receiver_driver.toml resistor_ratio --corner tt --samples 80 -j 2``, an operating point of the bias divider and the R1 and R3 string with OUT at VPWR/2, over 80 fixed-seed mismatch samples. With R3 and the lower V1REF leg as single strings of 11 units the ratio sigma was 0.101% (divider 0.073%, string 0.067%), 151 uV at OUT a sigma for a 300 mV rail step. With each of those legs as three parallel strings of 33 units it is 0.0457% (divider 0.0306%, string 0.0342%), 68.5 uV a sigma. Three sigma is then 206 uV at OUT, 63.3 dB of supply rejection, and the worst of the 80 samples is 159 uV (65.5 dB). R1 is unchanged, so its own capacitance does not move the loop's rows. The same command on the strings simulated as one string with ``m`` and ``mult`` of 3 (see Simulation cost) gave 0.0432%, three sigma 194 uV (63.8 dB).

Crossings of the ranges
-----------------------

``make crossings`` runs every block bench (stab, trim, ps_timing, gm_dc, ota_ac, carrier_dc, comparator_tran, bias_op, ref_settle) at five crossings of the specification's ranges, with every row of the project's configuration whose figure those benches print and that applies at every corner. The crossings are:

.. list-table::
   :header-rows: 1

   * - Name
     - Transistors, temperature
     - VDD, VPWR
     - R and C
   * - ss_cold_high_supply
     - ss, -20 C
     - 1.98 V, 5.5 V
     - high
   * - ff_hot_low_supply
     - ff, 85 C
     - 1.62 V, 3.0 V
     - low
   * - ss_cold_low_rc
     - ss, -20 C
     - 1.62 V, 3.0 V
     - low
   * - ff_hot_high_rc
     - ff, 85 C
     - 1.98 V, 5.5 V
     - high
   * - ss_cold_low_core_high_vpwr
     - ss, -20 C
     - 1.62 V, 5.5 V
     - high

The last one is where a signal that scales with VPWR meets the least core headroom: the input at full scale (0.69 V each way about 0.9 V) and V1REF (0.59 V). It is also kept in CI by rows of the project's own at ss_cold with VPWR at 5.5 V (transconductor_full_scale_crossing, converter_tail_headroom_crossing, converter_error_crossing, triangle_amplitude_crossing). The power stage is its extracted layout.

The first run missed one row. The folding-node booster of the transconductor had 49.07 degrees of phase margin with ff transistors at high R and C, against 50. Its only low-frequency pole was the gate of its cascode (about 150 fF on about 20 MOhm), so its crossover followed the devices' gm, and at that crossing high resistors lifted the folding sources off the edge of triode, raising the loop gain by 2.5 dB into the booster's own mirror pole near 10 MHz. A 34 fF MIM capacitor from the booster's output to VDD now sets its crossover near 6 MHz, and its margin is 60.3 to 69.3 degrees at the three corners and the four crossings.

After that change every bench ran and every row held at the four crossings. The least margins were: integrator 1 phase margin 61.1 degrees (ff at 1.62 V), integrator 2 62.4 degrees (ff at 1.62 V), folding booster 60.3 degrees (ff, high R and C), triangle amplitude -5.9% after trim (ff, high R and C), carrier edge step 5.1% (ff at 1.62 V), ready time 19.6 ns (ff at 1.62 V), V2 at preset release 6.6 mV (ss, low R and C). The trim sits at its top code (15) with ss transistors at 5.5 V and with ff transistors at high R and C, where the untrimmed triangle is 19 to 23% low, and at code 1 with the low-R crossings, where it is 27 to 33% high.

After the transconductor was resized for its offset, only benches ``gm_dc`` and ``stab`` were run again at the four crossings, from the configuration that ``benches/crossings.py`` writes. Every phase margin was 54.5 degrees or more (the sink booster with ss transistors and low R and C; the transconductor's own loop 56.1 degrees with ff transistors at 1.62 V), the systematic offset 0.28 to 1.15 nA and the nonlinearity at most 0.014%. The other block benches were not run again there.

The fifth crossing was added later. With the circuit as it then stood, the transconductor's average gm at full scale read 9.4% low there (see Follower headroom at full scale), the converter's tail kept 12 mV (see Converter input range at VPWR 5.5 V), and the trim ended at its top code with 5.9% left at two crossings (see Trim range over R and C). After those three changes, ``make crossings`` (7.6 minutes on 2 cores) and ``signoff sim signoff/receiver_driver.toml BENCH --corner tt,ss_cold,ff_hot --samples 0`` for each block bench gave the figures below. Every row held at the three corners and at the five crossings except one, V2 at preset release at the fifth crossing (below).

.. list-table::
   :header-rows: 1

   * - Figure (row's limit)
     - tt
     - ss_cold
     - ff_hot
     - ss, 1.98 V, 5.5 V
     - ff, 1.62 V, 3.0 V
     - ss, low R and C
     - ff, high R and C
     - ss, 1.62 V, 5.5 V
   * - ``gm_dc.gm_fs_err_pct`` (within 1%)
     - -0.16
     - -0.18
     - -0.53
     - -0.13
     - -0.25
     - -0.24
     - -0.18
     - -0.22
   * - ``gm_dc.offset_na``
     - 0.74
     - -0.87
     - 2.23
     - 0.24
     - 0.90
     - 0.63
     - 1.50
     - -0.89
   * - ``stab.pm_gm_deg`` (50 or more)
     - 65.6
     - 73.8
     - 57.7
     - 74.1
     - 55.5
     - 60.1
     - 67.2
     - 73.8
   * - ``stab.pm_fold_boost_deg`` (50 or more)
     - 66.5
     - 74.1
     - 61.6
     - 71.9
     - 60.8
     - 64.6
     - 70.0
     - 74.1
   * - ``stab.pm_sink_boost_deg`` (50 or more)
     - 63.5
     - 71.5
     - 53.6
     - 67.9
     - 58.3
     - 54.4
     - 69.9
     - 68.7
   * - ``stab.pm1_deg``, least of both carriers (50 or more)
     - 70.4
     - 73.8
     - 62.4
     - 73.0
     - 61.6
     - 63.5
     - 73.9
     - 71.0
   * - ``stab.pm2_deg``, least of both carriers (50 or more)
     - 78.4
     - 93.7
     - 63.0
     - 93.5
     - 62.4
     - 74.6
     - 81.9
     - 93.9
   * - ``stab.pm_preset1_deg``, ``pm_preset2_deg``, least (50 or more)
     - 93.1, 90.4
     - 83.6, 99.9
     - 96.4, 64.4
     - 96.2, 102.4
     - 87.6, 79.5
     - 72.2, 82.9
     - 101.6, 68.7
     - 79.1, 99.8
   * - ``carrier_dc.conv_tail_mv`` (100 or more)
     - 246
     - 132
     - 486
     - 354
     - 264
     - 132
     - 487
     - 354
   * - ``carrier_dc.conv_err_mv`` (within 2 mV)
     - 0.46
     - -0.13
     - 0.94
     - -0.09
     - 0.95
     - -0.15
     - 0.97
     - -0.97
   * - ``carrier_dc.pm_car_deg`` (50 or more)
     - 70.3
     - 71.0
     - 68.8
     - 71.2
     - 69.6
     - 68.7
     - 71.0
     - 71.7
   * - ``carrier_dc.updown_mismatch_pct``
     - 0.14
     - -0.38
     - 0.37
     - -0.09
     - 0.35
     - -0.50
     - 0.53
     - -0.72
   * - ``trim.trim_code``
     - 7
     - 14
     - 0
     - 14
     - 0
     - 0
     - 14
     - 14
   * - ``trim.tri_err_pct``, 400 and 800 kHz (within 10%)
     - 0.98, 0.63
     - -0.08, -0.35
     - -2.93, -3.35
     - 1.20, 0.93
     - -2.78, -3.22
     - 0.97, 0.62
     - -3.70, -4.03
     - -1.77, -2.03
   * - ``trim.tri_untrimmed_pct``, 400 kHz
     - 4.5
     - -16.9
     - 33.1
     - -15.8
     - 33.3
     - 38.5
     - -19.9
     - -18.1
   * - ``trim.v2_step_pct``, greatest (at most 10%)
     - 5.4
     - 3.2
     - 4.1
     - 2.9
     - 5.2
     - 2.1
     - 4.2
     - 3.1
   * - ``ps_timing.ready_ns`` (at most 25 ns)
     - 16.1
     - 20.0
     - 11.2
     - 12.5
     - 19.6
     - 18.9
     - 12.4
     - 14.9
   * - ``ref_settle.v2_err_mv`` (within 8 mV)
     - 1.80
     - 5.09
     - 2.13
     - 2.07
     - 2.08
     - 6.83
     - 1.59
     - 9.44, missed

V2 at preset release missed its row at the fifth crossing. A rerun of that deck that also read VG2 put V2 9.55 mV above VG2 and VG2 within 0.33 mV of VCM, so the drop is across integrator 2's preset switch (xpren, w = 8 um), which carries the carrier current while the carrier is held. With ss transistors at -20 C and its gate at 1.62 V the switch is about 1.2 kOhm, and with VPWR at 5.5 V the current at code 8 is 8.1 uA. The carrier as it was before this change read 9.04 mV there, and the larger code-8 current of the new DAC adds 0.4 mV. A copy with the switch twice as wide (w = 16 um) read 5.06 mV at this crossing and 3.65 mV with ss transistors and low R and C. The switch was then widened (see V2 preset level).

After the redrawn core, the changes to the measurement code, bench trim's transistor integrator and the wider V2 preset switch, ``make crossings`` ran every block bench at the five crossings again (about 5 minutes on 2 cores). Every bench ran and every row held:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Five crossings
     - Least margin at
   * - ``integrator1_phase_margin``
     - at least 50 deg
     - 61.6 to 75.3 deg
     - ff, 1.62 V, 3.0 V, 400 kHz
   * - ``integrator2_phase_margin``
     - at least 50 deg
     - 61.8 to 95.4 deg
     - ff, 1.62 V, 3.0 V, 400 kHz
   * - ``transconductor_phase_margin``
     - at least 50 deg
     - 55.5 to 74.1 deg
     - ff, 1.62 V, 3.0 V
   * - ``folding_booster_phase_margin``
     - at least 50 deg
     - 60.8 to 74.1 deg
     - ff, 1.62 V, 3.0 V
   * - ``sink_booster_phase_margin``
     - at least 50 deg
     - 54.4 to 69.9 deg
     - ss, low R and C
   * - ``preset1_phase_margin``
     - at least 50 deg
     - 72.2 to 101.5 deg
     - ss, low R and C, 400 kHz
   * - ``preset2_phase_margin``
     - at least 50 deg
     - 68.7 to 102.2 deg
     - ff, high R and C, 800 kHz
   * - ``triangle_amplitude``
     - within 10%
     - -3.90 to +1.05%
     - ff, high R and C, 400 kHz
   * - ``triangle_untrimmed`` (reported)
     -
     - -20.5 to +38.2%
     -
   * - ``carrier_edge_step``
     - at most 10%
     - 0.86 to 5.10%
     - ff, 1.62 V, 3.0 V, 800 kHz
   * - ``power_stage_ready_time``
     - at most 25 ns
     - 12.3 to 21.0 ns
     - ff, 1.62 V, 3.0 V
   * - ``transconductor_full_scale``
     - within 1%
     - -0.25 to -0.13%
     - ff, 1.62 V, 3.0 V
   * - ``converter_phase_margin``
     - at least 50 deg
     - 68.7 to 71.7 deg
     - ss, low R and C
   * - ``converter_tail_headroom``
     - at least 100 mV
     - 132 to 487 mV
     - ss, low R and C
   * - ``converter_error``
     - within 2 mV
     - -0.97 to +0.97 mV
     - ff, high R and C
   * - ``vcm_at_enable``
     - within 2 mV
     - -0.023 to -0.018 mV
     - ff, high R and C
   * - ``v1ref_at_enable``
     - within 2 mV
     - -0.49 to -0.00 mV
     - ff, high R and C
   * - ``v2_preset_at_enable``
     - within 8 mV
     - 0.75 to 4.50 mV
     - ss, 1.62 V, 5.5 V

Whole channel at the fifth crossing
   ``signoff sim signoff/receiver_driver.toml loop --corner ss_cold --at vpwr=5.5 --samples 0 -j 2`` ran bench loop at this crossing after the fixes above, on the power stage as drawn at the time (406 and 467 s of analysis at 400 and 800 kHz). Before them the gain error read -1.48% in both ranges.

   .. list-table::
      :header-rows: 1

      * - Figure
        - 400 kHz
        - 800 kHz
        - tt, 400 kHz
        - tt, 800 kHz
      * - Gain error (%)
        - -0.179
        - -0.172
        - -0.155
        - -0.162
      * - Duty at the 10% and 90% points (%)
        - 10.09, 89.95
        - 10.09, 89.95
        - 10.04, 89.92
        - 10.04, 89.91
      * - Periods with one pulse, 10% and 90% windows
        - 100, 100
        - 100, 98
        - 100, 100
        - 100, 100
      * - Rising dead time (ns)
        - 44.9 to 46.2
        - 45.0 to 46.0
        - 48.0 to 50.0
        - 47.9 to 49.9
      * - Falling dead time (ns)
        - 43.3 to 44.7
        - 43.0 to 64.1
        - 45.6 to 47.4
        - 45.4 to 47.7
      * - Through-current (mA)
        - 0
        - 0
        - 0
        - 0
      * - Triangle ratio
        - 3.38
        - 3.34
        - 3.52
        - 3.49
      * - Duty range under load at 800 kHz (%)
        -
        - 11.4 to 88.4
        -
        - 11.7 to 88.1

   The tt columns come from ``signoff sim signoff/receiver_driver.toml loop --corner tt --samples 0 -j 1 --at fsel=0`` and ``--at fsel=1`` (397 and 443 s of analysis). At the fifth crossing and 800 kHz two periods of the 90% window held two pulses. A copy of the deck that also saved the handshake's signals (same figures) showed the cause. In four periods of that window the falling dead time took one clock more (64 ns against 43 to 45 ns), because RDY_HI rose 16.60 to 16.66 ns after RST_HI, where every other edge of the window took 13.0 to 16.4 ns and was captured a clock earlier. The inductor current was near zero at those edges, so during the longer dead time OUT fell to 0.5 to 2.3 V, rose back to 4.8 to 5.6 V, and fell again when MN turned on, which the count reads as a second pulse. The two-clock wait leaves about 16.5 ns after RST_HI, because the logic's 10 ns output delay in simulation takes the rest, and the high side's path from reset to ready is 14.9 ns in block bench ``ps_timing`` at this crossing but up to 16.7 ns in the loop, where OUT moves during the turn-off. This belongs to the power stage and the handshake, which are not changed here.

   On the redrawn core, with the wider V2 preset switch and bench loop in its two analyses, ``signoff sim signoff/receiver_driver.toml loop --corner ss_cold --at vpwr=5.5 --at fsel=0`` (and ``fsel=1``) read a gain error of -0.181% and -0.198%, 100 periods with one pulse in both DC windows and none without one at the loaded points, rising dead times of 44.7 to 46.1 ns, falling dead times of 44.2 to 65.0 ns, a through-current of 21 pA, a triangle ratio of 3.38 and 3.33 and a receiver current of at most 2.4% of the ripple. The falling edges of 64.8 to 65.0 ns take the extra clock of the two-clock wait described above, and in this run no period held two pulses; the waveform of those edges was not read again.

Pulses dropped after the duty ramps
   At 800 kHz the 10% window opened 25 us after the ramp toward 4% duty, where the handshake cannot make the pulse and drops it. The loop was still recovering then (duty 12 to 14% in the ten periods before the window), and two or three periods near the start of the window held no pulse (98 or 99 of 100 at every corner), while the rest of the window held one in each. A comparator crossing of under 1 mV above V1 was too short for the capture flop. The DC windows after the ramps now open 15 us later, and every window holds 100 (bench loop at 800 kHz at tt, ss_cold and ff_hot).


Recovery after the duty ramps at ss_cold
   After the offset fix, bench loop at ss_cold and 800 kHz held no pulse in one period of the 10% window (99 of 100), also at reltol 1e-4. The duties before the window showed the loop still dropping pulses from the ramp toward 4% until about 44 us after it, and the window's first periods sat at the shortest pulse (9.55%) before the steady alternation of 9.4% and 10.9% set in near 55 us. The windows after the ramps now open 60 us after them (``trecover`` of 35 us), and the same run holds 100 pulses in both windows.

Measurements
------------

The whole-channel figures are read by ``benches/post.py`` with the helpers of ``benches/waveform.py``, the drawn core's by ``benches/core_post.py`` and the trim by ``benches/trim.py``. Each has unit tests in ``tests/`` with known answers, unequal values in both orders wherever a worst case is picked, and missing or garbled input. The figures below come from ``signoff sim signoff/receiver_driver.toml BENCH --corner tt --samples 0 -j 2`` (bench core from ``signoff/power_stage.toml``) on the extracted core, unless a note names another run. The load model named below is a scratch deck of the loop bench's sources and load alone, with OUT's mean following the input ideally through 2.5 ohm.

Through-current read as zero
   The through-current counted the smaller of the two supply pin currents only while both gate drives exceeded 0.5 V. Dead times of 41 ns and more never allow that, so the figure was zero whatever the devices did, and a pin current also carries each edge's junction and gate displacement currents. ``loop.ithrough_ma`` and ``startup.ithrough_ma`` are now the peak, at every saved instant of every window, of the smaller of MP's channel current into OUT and MN's channel current out of OUT, saved from the kit devices (``@m.xdut.xpower.xmp.msky130_fd_pr__pfet_g5v0d10v5[id]`` and the same for ``xmn``). The model reports a channel current as a size in whichever direction the drain-source voltage drives it. An operating point of the device alone with its drain at -0.2 V and its gate on read +95 mA while the current left the drain, and a 12 us scratch run of the channel read MP's current as +4.6 mA while OUT stood 0.9 V above PVDD. Each current is therefore taken as zero while OUT lies beyond its device's source. Bench loop reads 1.1 nA and bench startup 1.4 nA, the off device's leakage, so both benches list the figure in ``as_printed``.

Missed edges in bench core
   ``core_post.py`` allowed two missing edges in each span and direction, so one pulse skipped in every span passed. Every carrier cycle of a span must now hold exactly one rising and one falling edge, except the first and the last cycle, where the comparator's duty changes. The last cycle of the second span holds two rising edges at both carriers.

Pulses in the loaded windows
   The 4-period windows p3 and p4 of bench loop, with 0.4 VPWR across the receiver each way, counted no pulses. ``loop.loaded_pulse_errors`` counts the periods of each without exactly one pulse, and row ``one_pulse_per_cycle_loaded`` holds it at zero.

Receiver current at the DC points
   The loaded points drive about 41 mA through the receiver for 30 to 46 us, which leaves 30 to 44 mV on the 47 uF DC block, and that voltage drove about 1 mA through the receiver in the 100-cycle windows after it (0.6 and 1.0 mA in the 90% window of the load model at 400 and 800 kHz). The DC block's return now follows the block's own voltage, low-pass filtered over 5 us, so that the block's charge drives no current at the DC points while the loaded points keep their steps. The follower's gain is 0.99 rather than 1, because a gain of exactly 1 leaves the operating point undefined. ``loop.rcv_ma`` is the mean receiver current in p1 and p2, ``loop.ripple_ma`` half the filter inductor's peak-to-peak current averaged over the same periods, and row ``receiver_current_at_dc_points`` holds their ratio ``loop.rcv_ripple_pct`` at 10% or less, so that the inductor current reverses in every cycle. Bench loop reads mean currents of -0.27 and 0.19 mA against a ripple of 4.2 to 4.3 mA at 400 kHz (6.5% and 4.5%), and -0.19 and 0.12 mA against 2.1 to 2.2 mA at 800 kHz (9.1% and 5.6%). An output offset of a mismatch sample still drives its own current through the receiver (about 1.9 mA at three sigma by the design review), which the row, judged on the nominal runs, does not see.

   What remains is the tail of the receiver current's step into each DC point, 2.4 to 2.6 mA at the window's start at 400 kHz, decaying with the receiver's L/R of 31 us. The step is driven by four times its voltage for ``tboost``, 8.5 us. In the load model the tail at the window's start fell from 1.0 mA to 0.3 mA with a boost of 9.0 us and to 0.01 mA with 9.2 us, and bench loop at tt and 800 kHz with a boost of 9.1 us read 0.91 to 4.2% in place of 5.6 to 9.1%, with the loaded current at 45.0 mA in place of 42.6 mA (a scratch copy of the deck, ``signoff sim`` with ``--at fsel=1``). The boost is now 9.1 us, and in the CI run of commit 8495dbf the ratio reads 0.1 to 8.4% over the three corners and both carriers, the most at ss_cold and 800 kHz.

Trim search predicted the wrong way
   The search predicted the code from an amplitude proportional to 1 / (22 + code), where the carrier's current, and with it the triangle, grows with 22 + code. Its first step went the wrong way (from code 8 to 2 at ss_cold and to 15 at ff_hot) and its test tables had the same law. ``carrier_units`` in ``benches/trim.py`` now holds the DAC's law in one place, the first step takes the code whose units give the target, the secant steps work on the amplitude itself, and the tests build their tables from the same function. The procedure is tested with a stand-in bench that records each simulation's temperature, supplies and code and whose amplitude moves with temperature and core supply, so a search at the corner's own conditions, or an untrimmed error read at the trimmed code, fails a test.

Controlled source in bench trim
   Bench trim held V1 with a controlled copy of VCM. The first integrator is now the transistor cell, kept in preset with its hold input at VCM and OUT at VPWR/2, so V1 sits at the zero-input level through the cell's own switches and the trim lists ``ota_p`` among its cells. At tt the trimmed error moved from 0.40% to 0.20% at 400 kHz and from 0.06% to -0.38% at 800 kHz, at code 8 in both.

Enable settling band
   The settling band was 0.01 of duty, 2% of the final value at 50% duty, where the row asks for 1% of the final value. The band, and the check that the state after the window is steady (half the band), are now fractions of the final duty. At tt every enable still settles in 4 cycles, and from then on the 4-cycle means stay within 0.02% of the final value.

THD+N and the sine bench's settings
   ``wf.thd_n`` takes the Fourier components of OUT at every multiple of one over the window from 20 Hz to 20 kHz, over a whole number of the tone's periods, and returns the root sum of all but the fundamental against the fundamental, harmonic or not. Bench sine starts the DC block with the charge that the sine's steady state gives it at the sine's start, because the block's own decay takes 1.5 ms. ``make sine-record`` runs a 1 kHz sine at half scale at tt in both ranges, a 0.25 ms lead-in and one measured period, with three ``.options`` lines:

   .. list-table::
      :header-rows: 1

      * - Settings
        - 400 kHz: THD+N, leading harmonics (mV)
        - 800 kHz: THD+N, leading harmonics (mV)
        - CPU (s a cycle)
      * - trapezoidal, reltol 1e-4, KLU
        - 0.118%: h17 0.63, h19 0.50, h15 0.43, h9 0.38, h7 0.25
        - 0.069%: h17 0.35, h19 0.34, h15 0.24, h13 0.20, h18 0.13
        - 2.20, 1.88
      * - trapezoidal, reltol 5e-4, KLU
        - 0.123%: h17 0.68, h15 0.40, h11 0.38, h19 0.34, h7 0.32
        - 0.067%: h17 0.34, h19 0.32, h13 0.23, h15 0.14, h18 0.11
        - 1.57, 1.22
      * - gear, reltol 1e-2, KLU
        - 0.183%: h17 0.78, h9 0.68, h19 0.63, h15 0.63, h3 0.56
        - 0.232%: h3 1.56, h2 0.81, h15 0.66, h5 0.57, h19 0.44
        - 0.86, 0.65

   Trapezoidal integration at reltol 5e-4 reads THD+N within 5% of reltol 1e-4. Its spectrum differs from the reference's by 0.071% of the fundamental at 400 kHz and 0.032% at 800 kHz (the root sum of the complex differences in the band, largest 0.28 and 0.12 mV at the 16th harmonic), because an edge that moves by one clock of the logic changes the pattern of the clock quantisation while keeping its size. A single harmonic below about 0.3 mV at 400 kHz and 0.12 mV at 800 kHz is therefore not resolved by either setting, while THD+N is. Gear at reltol 1e-2 adds 0.5 and 1.5 mV of third harmonic and moves the 1 kHz gain by 0.18 and 0.42 points, so bench sine now runs on the trapezoidal method at reltol 5e-4. At 5 kHz its gain error is 0.638% (0.640% at reltol 1e-4 in the first comparison, 0.831% under gear), at 1.50 s of CPU a cycle against 0.84. The 400 kHz channel is above the specification's 0.1% and the 800 kHz channel below it, with mostly odd harmonics from the 7th to the 19th leading, as the dead time makes them, and the second harmonic at 800 kHz is 0.09 mV. Bench sine at 5 kHz measures the first period after the sine starts, so its printed THD+N (0.35%) holds the receiver's start and is for reference only.

   The record above was made before the redrawn core, the transconductor's follower shift, the new trim DAC and the wider V2 preset switch. ``make sine-record`` on the circuit as it now stands read:

   .. list-table::
      :header-rows: 1

      * - Settings
        - 400 kHz: THD+N, leading harmonics (mV)
        - 800 kHz: THD+N, leading harmonics (mV)
        - CPU (s a cycle)
      * - trapezoidal, reltol 1e-4, KLU
        - 0.140%: h17 0.82, h19 0.53, h15 0.42, h7 0.36, h11 0.34
        - 0.104%: h19 0.53, h15 0.34, h5 0.23, h11 0.23, h17 0.20
        - 2.13, 1.85
      * - trapezoidal, reltol 5e-4, KLU
        - 0.121%: h17 0.54, h15 0.54, h19 0.54, h9 0.32, h7 0.22
        - 0.073%: h19 0.39, h17 0.31, h15 0.29, h13 0.14, h5 0.13
        - 1.57, 1.23
      * - gear, reltol 1e-2, KLU
        - 0.174%: h15 0.63, h7 0.59, h9 0.59, h19 0.59, h17 0.54
        - 0.197%: h3 1.35, h19 0.53, h15 0.46, h5 0.45, h11 0.44
        - 0.80, 0.60

   Here reltol 5e-4 reads THD+N 14% (400 kHz) and 30% (800 kHz) below reltol 1e-4, not within 5% as before. Both settings put the same odd harmonics from the 7th to the 19th on top, at levels that differ by up to 0.3 mV a harmonic, which is the reshuffled clock quantisation described above; one measured period does not resolve THD+N better than that, and a longer record was not run. Gear at reltol 1e-2 again adds a third harmonic of 1.35 mV at 800 kHz, which neither trapezoidal setting shows. On this record the transistor channel is above the specification's 0.1% at 400 kHz under both trapezoidal settings, and at 800 kHz it reads 0.104% at reltol 1e-4 and 0.073% at 5e-4.
