Comparator porting note
=======================

The comparator (eritrip_comparator) is the two-stage CMOS op amp with Miller compensation of *EE 105 Spring 1997, Lecture 27: Operational Amplifiers*, run open loop. It keeps the PMOS input pair M1 M2, the NMOS mirror load M3 M4, the diode-biased PMOS tail M5, the common-source driver M6 with its PMOS current source M7, and the Miller capacitor Cc. A clamp on the first-stage output (out1) and two inverters (out2 to bad to good) are added. The lecture numbers its devices differently, and this note uses the comparator's numbers throughout. The lecture's design (sections Two-Stage CMOS Design Example and First-Cut CMOS Two-Stage Op Amp) ran from +/-2.5 V at 100 uA per stage in strong inversion. The comparator runs from one supply at tens of nanoamperes, with I7 = I5/2, so every equation must be restated before you use it.

Each equation below is re-derived for weak inversion and checked in ngspice at ss, 0 C, with res and cap high, at vdd = 1.45 V, where the comparator must decide, and at vdd = 1.0 V, where reset must still hold. Every figure comes from the schematic, in one run of the porting testbench::

   signoff sim signoff/eritrip.toml porting --corner ss_cold --schematic --at vdd=1.45,1.0

The testbench biases the comparator from eritrip_biasref and drives inp and inn through 1 MOhm. It prints each figure of the table under the name given there, with the equation's value beside it (suffix ``_equation``). The device parameters that the equations need come from copies of M2, M4, M6 and M7 in the same testbench, biased at I7 and 2 I7, and the node capacitances from replicas of out1 and out2 driven at 1 MHz.

Weak-inversion device law
-------------------------

In weak inversion the drain current grows as exp(VGS/(n UT)) and saturates as 1 - exp(-VDS/UT). Three results replace the square law:

- gm = I/(n UT), independent of W/L.
- A device is saturated at VDS of about 4 UT (94 mV at 0 C), within 2 % of its saturated current, whatever its current.
- With ro = VA/I, the intrinsic gain gm ro = VA/(n UT) does not depend on the current.

The copies read n = 2.02 to 2.09 for all three device types at I7, higher than deep in weak inversion, because at this current density they sit near moderate inversion. The equations use these measured slope factors and the copies' Early voltages (13 to 16 V).

Input common-mode range
-----------------------

The tail node sits at Vic + VSG1. M5 stays saturated while vdd - (Vic + VSG1) exceeds VSD5,sat, which gives the upper limit ``Vic,max = vdd - VSD5,sat - VSG1`` with VSD5,sat = 4 UT. The lecture's form (section Common-Mode Input Voltage Range) expresses both terms by the square law. In weak inversion the first no longer depends on the current, and VSG1 is read from the run. The testbench sweeps the common mode with inp 20 mV above inn, so good is high and M7 carries no current, and it takes the level at which the comparator's supply current has fallen by a tenth of I5. That criterion lies at VSD5 = UT ln 10 (54 mV) rather than 4 UT, so ngspice is expected to read about 40 mV above the equation.

The lower limit comes from M1, whose drain sits on the diode M3. M1 stays saturated while (Vic + VSG1) - VGS3 exceeds 4 UT, so ``Vic,min = VGS3 + 4 UT - VSG1``. The testbench reads it where v(tail) - v(mirror) crosses 4 UT on the same sweep.

At vdd = 1.0 V the upper limit falls below vref. The testbench then holds inp at 0.4 vdd and inn at 0.6 V. The lower input takes the tail current and sets the tail voltage, so the side that must win keeps its headroom, and good stays low although inn is out of range.

Output swing
------------

The lecture's section Output Voltage Range bounds out2 by the saturation of M7 at the top and of M6 at the bottom. In weak inversion both limits lie 4 UT from the rails, and they bound the range over which the second stage keeps its gain. A comparator's output goes further, because its only DC load is the other device of the stage. With good high, the clamp holds out1 at clamp_depth below its trip level, so M6 still carries exp(-clamp_depth/(n UT)) of I7 and M7 sits in triode at ``VSD7 = -UT ln(1 - exp(-clamp_depth/(n UT)))``. The output inverter needs out2 within a tenth of vdd of either rail. The figure swing_margin is the smaller distance of vout_high and vout_low inside those bands, and the 4 UT bound alone gives ``0.1 vdd - 4 UT``.

Systematic-offset rule
----------------------

At balance the first stage has VDS3 = VDS4, so out1 = VGS3, and M6 must carry I7 at VGS6 = VGS4. The lecture derives the rule from the square law (section DC Bias Solution). In weak inversion the current at a given VGS is proportional to (W/L) exp((VGS - VT)/(n UT)), so with equal thresholds and slope factors the same rule follows: I6/I4 = (W/L)6/(W/L)4 = I7/(I5/2) = 2 (W/L)7/(W/L)5. With I7 = I5/2 (M7 at W = 20 um against M5 at 40 um, both at L = 8 um) it asks for (W/L)6 = (W/L)4, which M6 (1.2/8) and M4 (2.85/19) both meet at 0.15.

The rule fixes W/L only. M3 and M4 were grown to L = 19 um for matching while M6 keeps L = 8 um, and in weak inversion a threshold difference between the two lengths appears in full at out1. The copies measure it as rule_residual, VGS6 - VGS4 at I7. The input-referred offset is that residual divided by the first stage's gain, ``Vos = -(VGS6 - VGS4)/A1``. ngspice reads the offset as inp - inn with a servo from good back to inn, so good trips with inp about 2 mV below inn (5.4 mV at vdd, inside the 8 mV that the threshold budget allows for the comparator's systematic offset). M4 and M6 lie in the same model bin (L = 8 to 20.2 um), and a mirror in another bin would move the residual.

Gain of each stage
------------------

The lecture's section Small-Signal Analysis of CMOS Two-Stage Op Amp gives A1 = gm1 (ro2 || ro4) and A2 = gm6 (ro6 || ro7). With gm = I/(n UT) and ro = VA/I the current cancels, so ``A1 = (VA2 || VA4)/(n UT)`` and ``A2 = (VA6 || VA7)/(n UT)``. The testbench measures both at 0.1 Hz around the servo's operating point. A2 agrees. A1 does not, because the clamp devices M8 and M20, with their mirror-side copies M16 and M21, are source followers on out1 and still conduct at the trip point, so their transconductance rather than ro2 || ro4 loads out1. This costs the open-loop comparator no decision accuracy beyond the offset above, but it is why the residual is divided by about 6 rather than 150.

Slew and the Miller capacitor
-----------------------------

The lecture gives no slew equations, so they are derived here for the edge that asserts reset. inp steps to 0.54 V, the tap after a dip to 1.35 V, 60 mV below inn, through 1 MOhm.

In weak inversion the pair steers ``I5 tanh(Vid/(2 n UT))`` toward out1, which is the whole tail current only for Vid well above 2 n UT (about 100 mV). The mirror gates (about 110 um2 at L = 19 um) follow M1 slowly, and the mirror node has moved only mirror_lag (9 mV) when out2 turns, so M4 keeps its old current and out1 receives half of the steered current. The first-stage slew is then ``SR1 = I5 tanh(Vid/(2 n UT)) / (2 C(out1))``, with Vid taken halfway through the rise (overdrive_middle, 36 mV), because inp reaches its final level slowly through the source resistance.

The classic output slew, I5/Cc (slew2_miller), assumes that M6 can sink whatever the Miller current asks. Here M6's gate is ramped by out1 at SR1, and its current grows by e for every n UT at the gate. Integrating C(out2) dV/dt = -I7 (exp(SR1 t/(n UT)) - 1) gives the time from 90 % of vout_high to vdd/2 as ``t2 = (n UT/SR1) ln((1 + Q50 k)/(1 + Q90 k))``, with k = SR1/(I7 n UT) and Q90, Q50 the charges C(out2) dV down to each level. The replica of out2 leaves out the output inverter's Miller charge as it switches, which slows the last part of the fall in the run.

Cc is the smallest MIM capacitor, 1 um by 1 um. Its own charge, ``Cc (vout_high - vdd/2) / I5`` (miller_time), is a small part of t2. It would fill the 0.5 us that the assert-time budget gives the second stage only at ``Cc = I5 0.5 us / (vout_high - vdd/2)`` (miller_limit). The comparator runs open loop, so the lecture's reason for Cc, stability in feedback, sets no lower bound.

Results
-------

Every row comes from the schematic, in the command above at corner ss_cold (ss, 0 C, res and cap high), at the supply in the last column. Inputs of the equations from the same run at 1.45 V: UT = 23.5 mV, n = 2.09 (pair) and 2.02 (driver), VA = 15.3, 14.3, 13.2 and 16.2 V for M2, M4, M6 and M7, I5 = 73.0 nA, VSG1 = 0.482 V, VGS3 = 0.576 V, clamp_depth = 59 mV, C(out1) = 88 fF, C(out2) = 19 fF, Cc = 3.46 fF.

.. list-table::
   :header-rows: 1
   :widths: 22 30 14 14 20

   * - Figure
     - Equation
     - Equation
     - ngspice
     - Run
   * - cm_headroom (Vic,max - 0.6 V)
     - vdd - 4 UT - VSG1 - 0.6 V
     - 0.274 V
     - 0.311 V
     - ss_cold, 1.45 V, schematic
   * - cm_headroom
     - same
     - -0.180 V
     - -0.138 V
     - ss_cold, 1.0 V, schematic
   * - vic_min
     - VGS3 + 4 UT - VSG1
     - 0.189 V
     - 0.187 V
     - ss_cold, 1.45 V, schematic
   * - vout_high
     - vdd - VSD7 (triode)
     - 1.442 V
     - 1.442 V
     - ss_cold, 1.45 V, schematic
   * - vout_low
     - at most 4 UT
     - 0.094 V
     - 0.0046 V
     - ss_cold, 1.45 V, schematic
   * - swing_margin
     - 0.1 vdd - 4 UT
     - 0.051 V
     - 0.137 V
     - ss_cold, 1.45 V, schematic
   * - offset (inp - inn at the trip)
     - -(VGS6 - VGS4)/A1, residual 13.4 mV
     - -2.09 mV
     - -2.18 mV
     - ss_cold, 1.45 V, schematic
   * - a1
     - (VA2 || VA4)/(n UT)
     - 150
     - 6.4
     - ss_cold, 1.45 V, schematic
   * - a2
     - (VA6 || VA7)/(n UT)
     - 153
     - 164
     - ss_cold, 1.45 V, schematic
   * - slew1
     - I5 tanh(Vid/(2 n UT))/(2 C(out1))
     - 0.146 V/us
     - 0.133 V/us
     - ss_cold, 1.45 V, schematic
   * - slew2
     - (0.9 vout_high - vdd/2)/t2, Miller bound I5/Cc 21 V/us
     - 3.06 V/us
     - 2.31 V/us
     - ss_cold, 1.45 V, schematic
   * - slew_time (t2)
     - (n UT/SR1) ln((1 + Q50 k)/(1 + Q90 k))
     - 0.187 us
     - 0.248 us
     - ss_cold, 1.45 V, schematic
   * - miller_time
     - Cc (vout_high - vdd/2)/I5
     - 0.034 us
     - 
     - ss_cold, 1.45 V, schematic
   * - miller_limit
     - I5 0.5 us/(vout_high - vdd/2)
     - 51 fF
     - Cc = 3.46 fF
     - ss_cold, 1.45 V, schematic
   * - good_low (inp 0.4 V, inn 0.6 V)
     - 0 V
     - 
     - 13 nV
     - ss_cold, 1.0 V, schematic

The same step gives the comparator's share of the assert-time budget at ss_cold. From the step to out2 at 90 % of its high level (first_time) takes 0.86 us against 1.5 us for the first stage, the second stage (slew_time) 0.25 us against 0.5 us, and the inverters from out2 to good (gate_time) 0.011 us against 0.2 us. The supply edge and the tap crossing, budgeted at 2.5 us, are not in this testbench, and the dip testbench times the whole assertion against its 10 us limit.
