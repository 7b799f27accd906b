Design notes
============

Each note below is a design failure that a run showed, with its cause and the fix that was made.

Whole circuit
-------------

Whole-circuit runs took over half an hour
   The first bottom-plate driver held 96 transistors, so the twenty drivers made up nearly all of
   the 2,200 devices, and each PSP evaluation costs about 4 us. A 20 ns stretch of the levels deck
   took 19 s. The driver was rewritten with 32 transistors, and the power-down pull of the bottom
   plates moved into vcm_gen's clamp, which takes every plate to ground through its vcm gate. The
   whole circuit now has about 930 devices.

The clock gate and the sampling switches carried no wire loads
   The drivers and the arrays carried estimated wire loads, but the clock gate's 28 gate outputs,
   the bootstrapped switch's 15 inner nodes and the routes of the clock gate's five outputs in
   sar_adc carried none. Each gate output now carries 1 fF (about 8 um of route) and stack nodes
   none, and sar_adc carries 15 fF on samp (as the clock gate's bench assumed), 5 fF on cal,
   clk_cmp and clk_seq and 3 fF on pd. Run outside CI against the CI run of 7687c11, the sampler
   bench gave 73.35, 63.19 and 75.23 dB at tt, ss_cold and ff_hot against 73.06, 62.84 and
   75.15 dB, with the group's lag at 19.0, 80.5 and 9.9 ps against 19.0, 82.1 and 9.9 ps. In the
   stress deck at ss_cold the sampling switches' delay line fell from 1.166 to 1.107 of vdda, and
   the worst pair stayed the lifted plate at 1.180.

A 20 ps step in the decks forced the timestep
   ngspice limits its largest internal step to the deck's print step, so ``tran 20p`` forced at
   least 100,000 steps over 2 us. The whole-circuit decks use a 0.1 ns print step and let the
   error control choose smaller steps at the edges.

A whole-circuit deck took up to an hour on a slower machine
   Each whole-circuit deck took 25 to 27 minutes of one core here and up to twice that on other
   machines of the same kind, against 40-minute time-outs. Forty stack samples of a running levels
   deck found 37 in the PSP model's evaluation and none in d_cosim or the bridges, and ngspice's
   own counters gave 85 % of the time to the matrix load and 6 % to factorisation. The time is
   therefore the number of Newton iterations times the number of transistors. Three changes cut
   it, each checked against the codes of the levels deck.

   * ngspice lowers its truncation-error tolerance from 7 to 1 wherever XSPICE devices are present
     ("Reducing trtol to 1 for xspice 'A' devices"). ``xtrtol=7`` keeps the default.
   * The sixteen drivers that never track vin lost the vin gate and its logic (20 instead of 32
     transistors), and the comparator and clock path were resized, which took the circuit from
     931 to 757 transistors. The driver repairs for terminal stress and the drawn comparator took
     it on to 679.
   * Trapezoidal integration at reltol 3e-4 replaced gear integration at 1e-4.

   The table gives the whole levels deck (1.95 us) at tt, one deck a core on a shared machine. The
   first row is the first cut's circuit and settings, the others today's circuit with the
   comparator schematic.

   =====================================  ==========  =========  ====================
   settings                               iterations  CPU        codes
   =====================================  ==========  =========  ====================
   gear, reltol 1e-4, 931 transistors     367,171     4,090 s    reference
   same with xtrtol 7                     223,663     2,376 s    all 16 equal
   gear, reltol 1e-4, xtrtol 7, 757       226,902     2,195 s    reference for below
   trapezoidal, reltol 1e-4, xtrtol 7     176,108     1,728 s    all 16 equal
   trapezoidal, reltol 3e-4, xtrtol 7     133,965     1,327 s    all 16 equal
   =====================================  ==========  =========  ====================

   At ss_cold the same steps gave 361,290, 218,583, 229,092, 180,798 and 134,928 iterations, with
   all 16 codes equal at each step and a fit error of 0.657 LSB. The decks whose figures are not
   codes were compared on the same netlists, gear at reltol 1e-4 against trapezoidal at 3e-4: power
   at tt 64.25 and 64.82 uW, power-down current at ff_hot 0.932 and 0.970 uA (the first entry moves,
   the second gives 0.925 uA in both), terminal stress at ss_cold 1.204 and 1.202 on the same
   device. Looser settings were tried and dropped. Trapezoidal or gear integration at reltol 1e-3
   stopped the power deck with 'timestep too small' near 730 ns, moved the first power-down current
   to 1.031 uA, and at reltol 1e-3 moved three codes at ss_cold on the first cut. A truncation
   tolerance of 14 changed no time point at all, so the short steps after each clock edge are set by
   the breakpoints of the sources and bridges and by rejected Newton steps, not by truncation error.
   An abstol of 1e-10 saved 3 % and KLU about 5 %, and neither was kept. The 0.1 ns print step
   stays, because a 0.5 ns step moved a code by 5 LSB. The first 0.6 us of each whole-circuit deck
   at tt ran 3.1 to 3.5 times faster than with the first cut's settings and circuit (README, Run
   time). The CI run still took 277 minutes of CPU, a third of it in the trim bench's 93 runs on
   the extracted comparator, so it misses the two-hour limit of a 2-core machine. That stays on the
   pending list.

The whole specification takes 400 minutes of CPU
   With the model, the agreement, the flow and the sequencer's supply bench in, the clean-clone CI
   run of commit 8d8ff4c took 69 minutes on 8 cores and 401 minutes of CPU. The trim bench's 93 runs
   take 104 of them, the agreement's three corners 81 and the DC levels 60. One trim sample at tt,
   rerun alone with ``rusage all``, took 51.5 s for 10,815 time points and 36,460 Newton
   iterations, 45 s of it in the device load, about 1.2 ms a load for the 108 transistors of the
   extracted comparator and its test harness. The sample spends 27 idle cycles and 54 decision
   cycles in the sequencer's own search and about 32 more in the bench's offset searches, and every
   cycle needs its short steps. No setting that keeps the figures was found to cut either count
   further, so a 2-core machine would need about 200 minutes. A later clean-clone run of commit
   a85f9f2 took 62 minutes and 366 minutes of CPU on the same machine. The planted faults were moved onto the
   model and sampler rows, which cut the faults' part of the run from 18 to 12 minutes.

Step and Newton settings gave little more speed
   Each was run outside CI on the decks of the CI run of a85f9f2, side by side on one machine.

   * A 0.2 ns step bound on the whole levels deck (``tran 0.1n 1.95u 0 0.2n``) cut the accepted
     time points at tt from 32,183 to 23,882 and the Newton iterations from 127,599 to 110,645, and
     the run from 20.4 to 17.9 minutes. All codes at ss_cold stayed, but the first code at tt moved
     from 53 to 61, so the 0.1 ns bound stays. The baseline run gave the CI run's codes exactly.
   * A Newton limit of 20 or 30 iterations a time point (``itl4``) in place of 10 gave the same
     9,397 accepted and 1,140 rejected time points and the same 35,031 iterations over the first
     0.6 us at tt, so every rejected step is a truncation or breakpoint step, not a failed Newton
     solve.
   * The trim bench without its pacing source and with a 0.1 ns step bound gave the same figures
     in 67 s against 62 s with the source. With a 0.2 ns bound it took 56 s, but the residual at the
     conversion common mode moved from 0.094 to 0.281 mV and the decision time from 1.273 to
     1.327 ns, so the pacing source stays.
   * The dac_settling block run of the model at a 50 ps step bound in place of 20 ps gave the same
     MSB settling error at tt and ff_hot and 0.2124 against 0.2126 units at ss_cold, in 80 s
     against 153 s. The model keeps the 50 ps bound.
   * After the wake-up fix of "The first conversion after a wake-up read one code low", the whole
     levels deck at tt ran outside CI with three other step bounds. A 0.05 ns bound (152,167 Newton
     iterations) gave all 16 codes of the 0.1 ns run, so the 0.1 ns bound has converged. A 0.2 ns
     bound (106,480 iterations) moved five codes by 1 or 2 LSB, and a 0.3 ns bound (101,859) moved
     eight codes by up to 7 LSB, so longer steps stay out of the decks.
   * A node tolerance (``vntol``) of 10 uV or 100 uV in place of 1 uV cut the Newton iterations
     over the first 0.6 us of the levels deck at tt from 35,031 to 34,238 and 33,784, and the run
     from 233 s to 223 s and 224 s, with the same three codes. Neither was kept.

   The model and agreement benches ran the same block runs at each corner. For a time they shared
   them through a record in build/, which a later note ("The model and agreement benches shared
   their block runs") removes. The levels and agreement decks stop at 1.87 us, 14 ns after
   the sixteenth code's valid pulse ends, in place of 1.95 us. The file times of the CI run of
   a85f9f2 showed that signoff starts the benches in the order of their rows, so the sequencer
   supply bench, whose only row was the project's last, started 40 minutes into the spec check and
   ended it. Its row, then the stress and sampler rows, now come first among the project's rows.
   With these changes the clean-clone CI run of 4f22948 took 56.5 minutes on 8 cores and
   356 minutes of CPU, against 62 and 366 for a85f9f2, with every row's value unchanged. Its spec
   check took 43 minutes against 47, and its faults 10 minutes against 12.
   The run of 1973305, whose model gained the ends block run (about 2.3 minutes a corner, and once
   more in the short-weight fault), took 62.3 minutes and 379 minutes of CPU on the same machine,
   with its trim samples at 62 s each against 59 s, so the machine's load accounts for part of it.

Two time-outs fell under twice their time on a busy machine
   In the loaded CI run of 8d7d80d the flow took 9.6 minutes against its 15-minute time-out and the
   sequencer supply bench 13.9 minutes against 20, so a slower machine could have stopped them.
   Their time-outs are now 20 and 30 minutes.

The CI run cannot fit two hours on 2 cores
   A profile of the running levels deck at tt (``perf record`` at 1 kHz for 40 s, 39,719 samples)
   put 55 % of the time in the PSP model's evaluation, 16 % in the power, log and exp functions
   that it calls and 6 % in its Jacobian load, and under 10 % in ngspice's own solver. Each
   whole-circuit deck costs about 9 CPU-minutes a simulated microsecond. In the clean-clone CI run
   of 7687c11 (58 minutes on 8 cores, 347 CPU-minutes) the benches of the locked rows alone took
   about 275 CPU-minutes: the levels, agreement and wake-up decks at three corners about 145, the
   90 trim samples 80, the model's block runs 19, the power and power-down decks 25 and the flow 7.
   That is more than the 240 that 2 cores give in two hours, before the project's stress, sampler
   and sequencer supply benches (about 33) and the planted faults (about 28). The run of 8d7d80d
   took 76 minutes and 409 CPU-minutes on a more loaded machine, whose flow, untouched by any
   circuit change, took 9.6 minutes against 6.6. Meeting the aim would
   need each Newton iteration to cost two thirds of today's or less at the same accuracy, and none
   of the settings above came near that. The clean-clone run of 14fbdc7 took 29.3 minutes and 186
   CPU-minutes on a machine that ran the same decks more than twice as fast, so the CPU time
   follows the machine more than the settings. The run of 9373514 took 49.7 minutes and 321
   CPU-minutes. No run on 2 cores has been made, and the aim stays on the pending list until one
   shows it.

The DC levels bent by 3.6 LSB at ss_cold
   The driver's vcm gate had been narrowed to 0.05 um per unit to save gate load. At ss_cold the
   transmission gate at 0.5 V works near threshold (about 60 kohm um), so the plates did not return
   to vcm within the reset half-cycle and the previous code leaked into the next sample. The gate
   is back at 0.2 um per unit, which settles any plate with a time constant near 1.3 ns.

The DC levels bent by up to 1.52 LSB with no mismatch
   The first cut's fit error grew as the devices slowed (0.58 LSB at ff_hot, 0.97 at tt, 1.52 at
   ss_cold), which pointed at the attenuation group. Its vin gate opened 156 to 386 ps before the
   bootstrapped switch, so the group sampled early and its charge injection followed the signal.
   With the group timed from the switches (it now opens 10 to 87 ps after them), the CI run of the
   README gave 0.74 LSB at tt, 0.44 at ss_cold and 0.48 at ff_hot. An ideal quantiser with the same
   gain and offset and these 12 inputs gives 0.48, 0.49 and 0.44 LSB, so only tt keeps a bend of
   about 0.26 LSB beyond quantisation, and its fit error stayed over the 0.5 LSB budget. The next
   note gives its cause.

The first conversion after a wake-up read one code low
   The tt bend of 0.74 LSB lay in one level. A line through the other eleven levels put the first,
   -0.917 V, 1.06 LSB above its code of 53, and with 54 the fit error would have been 0.43 LSB, the
   ideal quantiser's. That level is the first conversion after the wake-up. A deck outside CI held
   the input at -0.917 V for three conversions at tt and gave codes 53, 54 and 54. vcm stood at
   0.383 V at the first sampling instant against 0.492 V at the end of the wait. The top plates
   float during the wait and rise with vcm to 0.88 V, and their first track took them down to the
   input's 0.6 V common mode, which pulled vcm 0.19 V low through the arrays just as the fast
   divider turned off. The 100 kohm keeper then restored it over four conversions, and the
   top-plate residue at the end of the first three conversions drifted from -4.55 to -2.51 and
   -1.38 mV. The sequencer now tracks the input through the second half of the wait, while the fast
   divider still holds vcm, so the kick settles before the first sample. The same deck then gave
   54, 54 and 54, with vcm at 0.496 V at the first sampling instant and residues of -1.16, -0.87
   and -0.74 mV. The levels bench at tt gave 0.43 LSB, with only the first code changed. The wake-up
   bench at tt gave 886 for the first code after the search and for its settled code, and 887
   after the preset-trim wake-up. vcm still creeps up by
   about 30 mV over the first five conversions of this input, as the keeper balances the
   conversions' own kicks, which moves the residue by less than 0.2 LSB.

Crossed corners
---------------

The block benches ran once at four crossings of the specification's ranges, outside CI, with
``make crossings`` (benches/crossings.toml), on the circuit of the merge that brought the drawn
comparator in, before the driver repairs for terminal stress and the redrawn comparator inputs.
The comparator, trim, parasitic, sampler and dac_settling benches simulated the extracted
comparator. Trim ran its nominal sample only.

=====================================  ===========  ===========  ===========  ===========
figure (limit)                         ss, 1.08 V,  ff, 1.08 V,  tt, fast     tt, slow
                                       -40 C, fast  85 C, slow   passives     passives
                                       passives     passives
=====================================  ===========  ===========  ===========  ===========
comparator decision, ns (2.5)          1.950        1.170        1.261        1.260
trim step, mV (1.5)                    0.528        1.107        0.901        0.901
trim residual, mV (1.95)               0.313        0.563        0.438        0.438
residual at conversion CM, mV (1.95)   0.25         0.50         0.50         0.50
trim decision, ns (3)                  1.986        1.169        1.268        1.268
p, fF (45)                             48.84 miss   47.93 miss   48.61 miss   47.87 miss
sampler SNDR, dB (62)                  62.76        75.76        72.37        73.62
group lag after the switch, ps         87.1         16.6         19.0         19.0
plate difference after reset, mV       149.7        0.90         0.22         0.82
MSB settling error, units              0.128        0.003        0.009        0.007
clk to samp falling, ps                109.1        70.3         73.9         73.9
=====================================  ===========  ===========  ===========  ===========

Every block worked at every crossing. The only miss was p, which missed at the three locked
corners too (48.1 to 48.4 fF), so its cause was the drawn comparator and not the crossing. After
the inputs were redrawn (see "The drawn comparator took p past its budget") and the drivers
repaired, p was 45.33, 44.48, 45.10 and 44.42 fF in the order of the table, over the 45 fF budget
wherever the passives are fast (see "p missed its budget with fast passives" below).

``make crossings`` then ran all six benches at the four crossings on commit c62f634, and gave the
same p. The sampling switch was then folded (commit 9373514), and the parasitic, sampler,
dac_settling and clock_gate benches ran again at the four crossings with ``signoff sim`` on
benches/crossings.toml. The comparator and trim benches hold no sampling switch and did not run
again, so their figures below come from the run on c62f634. Trim ran its nominal sample only.
Every row held.

=====================================  ===========  ===========  ===========  ===========
figure (limit)                         ss, 1.08 V,  ff, 1.08 V,  tt, fast     tt, slow
                                       -40 C, fast  85 C, slow   passives     passives
                                       passives     passives
=====================================  ===========  ===========  ===========  ===========
comparator decision, ns (2.5)          1.933        1.159        1.249        1.249
trim step, mV (1.5)                    0.532        1.135        0.929        0.929
trim residual, mV (1.95)               0.188        0.063        0.063        0.063
residual at conversion CM, mV (1.95)   0.094        0.031        0.094        0.094
trim decision, ns (3)                  1.961        1.193        1.273        1.273
p, fF (45)                             43.30        42.60        43.14        42.48
sampler SNDR, dB (62)                  65.09        76.29        74.22        75.21
sampler third harmonic, dBc            -66.4        -77.9        -74.5        -75.6
group lag after the switch, ps         86.1         16.6         19.0         19.0
plate difference after reset, mV       149.8        0.87         0.22         0.87
MSB settling error, units              0.132        0.002        0.007        0.006
group return error, mV                 19.2         0.004        0.005        0.004
clk to samp falling, ps                111.0        71.4         75.0         75.0
sampling switches' worst pair / vdda   1.101        1.065        1.062        1.061
=====================================  ===========  ===========  ===========  ===========

The group return error is the distance from vcm of the attenuation group's 4-unit weight at the
end of the half cycle after the sampling instant. It is as large at the locked ss_cold corner,
23.1 mV in a dac_settling run at ss_cold on commit 9373514. The two sides return from opposite
inputs, so it shifts the first decision's threshold by at most about 0.34 mV, which the 72 units of
overlap after the MSB absorb. The sampling switches' worst terminal pair is 1.10 of vdda at the
slow, cold crossing, as at the locked ss_cold corner (1.100 in the sampler run on 9373514), and
stays with the terminal_stress row on the pending list.

p missed its budget with fast passives
   In the run on c62f634, p was 45.33 and 45.10 fF at the two crossings with fast passives, against
   44.64 to 44.89 fF at the locked corners. The kit's cap_cmim scales its area term with the corner
   and keeps its perimeter term, so with fast passives the unit capacitor shrinks less than the
   large weights. The bench gives p in units of the corner's unit, which is what sets the
   attenuation and the full scale, so p reads about 0.4 fF higher than with typical passives.
   Taking one part at a time out of that run's tt_fast_passives deck gave 20.2 fF for the route,
   9.6 fF for the comparator, 8.2 fF for cal_switch and 7.2 fF for the sampling switch. The
   sampling switch is now folded into two fingers with the top plate on the shared drain, which
   halves that junction. p fell by 1.97 fF, to 42.48 to 43.30 fF at the crossings and 42.65 to
   42.98 fF in block runs at the locked corners. The sampler's third harmonic fell by 1.3 to 2.6 dB
   with it, as a smaller voltage-dependent junction on the held plate would give. The sampler's
   SNDR at ss_cold rose from 63.19 dB in the CI run of 8d7d80d to 65.17 dB in a sampler run on
   commit 9373514. The top plate's lag behind vin grew by 4 to 7 ps. Folding cal_switch into three
   fingers would take 1.9 fF more. It is not made, because p keeps 1.7 fF of margin without it.
   Covered by the top_plate_parasitic row and ``make crossings``.

Sequencer and d_cosim
---------------------

vlnggen left a library without a name
   ngspice's vlnggen names its library after a ``.v`` source only, so SystemVerilog sources left a
   file called ``.so``. The Makefile renames it.

Outputs above bit 30 of d_cosim were wrong
   ngspice's Verilator shim masks output bits with a plain ``int``, so bits above 30 of the 61-bit
   output vector were misread (trim_out 45 read back as 62). The Makefile builds from a copy of the
   shim whose masks are 64 bits wide.

A d_cosim event on the solver's step grid stopped the run
   An output event due exactly on an even step of the solver gave 'timestep too small'. An uneven
   input-bridge delay of 9.87 ps moved the events off the grid.

cal_hold started open under Verilator
   Verilator starts every flip-flop at zero and sees no reset edge when enable starts low, so
   cal_hold would have started at 0 with the top plates apart. The flip-flop stores cal_hold
   inverted, so that the zero start is the power-down state.

The sequencer's clock-to-output delay does not move a code
   The d_cosim sequencer changes its outputs a fixed delay after clk_seq, and the decks use 0.3 ns.
   The levels deck at ss_cold was run outside CI with 0.1, 0.3 and 1.0 ns on the same netlist
   (drawn comparator, trapezoidal integration at reltol 1e-4). All 16 codes were equal in the three
   runs, with a fit error of 0.489 LSB, because every timed edge of the analog blocks comes from
   clock_gate's transistors and the sequencer's levels change in the opposite phase.

The sequencer's standard cells leak 3.9 uA in power-down
   The sequencer's gate-level netlist (550 cells with 85 flip-flops, synthesised from the same RTL)
   was simulated with the kit's standard-cell netlists at ff_hot, with enable low and clk running.
   clock_gate holds clk_seq at 0 V, so no cell switches, yet the cells leak 3.885 uA on vddd. With
   the 0.91 uA that vdda and vref draw, the macro takes 4.8 uA in power-down, against the
   specification's 2 uA. The routed block, with its clock and repair buffers, would leak more. A
   power switch on vddd, with the sequencer's outputs held low in the vdda domain while it is off,
   would cut this, but it changes the architecture and needs its own review. It is not made, and
   the power-down goal stays on the pending list. The tracking in the wake-up wait took the
   netlist to 569 cells, and the CI run of 7687c11 gave 4.02 uA on vddd and 4.94 uA in all.

Detailed routing took most of the flow's time
   On the platform's own routing tracks the sequencer's detailed routing took 546 s of a 641 s run.
   Tracks on the cells' grid (0.48 um and 0.42 um pitch on Metal1 to Metal5), a global-routing layer
   adjustment of 0.3 and a core utilisation of 30 % instead of 40 % brought the whole flow to about
   350 s.

The netlist check loaded too few device models
   A check that ngspice reads the macro netlist loaded psp103.osdi alone, so vcm_gen's resistors and
   the NQS models were unknown. It now loads every OSDI file of the kit. ngspice in batch mode also
   refuses a deck with no analysis, so the check runs it interactively with its input closed.

Clock gate
----------

The clock gate toggled in power-down
   The first clock_gate had a clk inverter and a latch that ran with clk whatever enable did. They
   were replaced by a clk_bar gated with enable and a NOR set-reset latch for the sequencer's clock.

The clock gate drew about 30 uW
   Every gate had been sized for speed. Only the devices on the timed edges are now large, which
   gave 90 ps from clk to samp falling and about 19 uW at tt, still about twice the budget.

Comparator and trim
-------------------

Decisions depended on the last decision
   The latch node drove the top device of the NAND stack, so its load depended on the stored
   decision and 1 mV inputs were decided wrongly. The node now drives the bottom device through two
   inverters on each side, which removed the remaining 0.38 mV shift.

The trim step was not monotonic when hot
   Minimum-size bit drivers let the channel charge of the 32-unit bank lift its source and drain
   node during evaluation, so the step from code 31 to 32 reversed at high temperature. Each bit's
   driver is now sized with its weight.

The trim step was 2.4 mV at ff_hot
   The trim units were nearly the only capacitance on the integrating nodes. A fixed 2.9u x 0.5u MOS
   load on each node brought the step to 1.16 mV at ff_hot. In the drawn comparator the extracted
   wiring of each integrating node (about 8.3 fF) takes the place of that load, which went with
   the drawing, and the extracted step is 0.53 mV at ss_cold and 1.26 mV at ff_hot.

Some ss_cold mismatch samples had no operating point
   Holding the tail high in reset did not cure it. The trim bench sets ``rshunt=1e12``.

Long time steps moved the simulated offset
   Steps over about 100 ps during integration shifted the offset by several millivolts. The
   comparator bench limits its step to 50 ps, and the trim bench places breakpoints around each
   evaluation.

The trim bench took 89 s a sample
   Separate transients for each bisection step, with gear integration, took 43 to 89 s per sample.
   The bench now runs one transient that stops and resumes for each step, at reltol 1e-3 with its
   steps paced through each decision. On the extracted comparator a sample takes about 64 s, of
   which the sequencer's own search (27 idle and 54 decision cycles) takes 35 to 40 s.

A search of its own gave another trim code
   A copy of the search in the bench, with one decision a bit, ran in 24 s a sample but found code
   41 where the sequencer's search of 8 votes a bit found 42 (ss_cold sample 11). It also undid the
   fix of DR-5, which needs the sequencer's own search. The bench runs the sequencer again.

Trim runs stopped near metastable decisions
   Several mismatch samples stopped with 'timestep too small' while the latch resolved a decision
   near balance. One stopped at the first decision of the 0.589 V common-mode search, placed
   exactly at the residual found, and that window now starts a quarter bin away. One stopped while
   outp drove the sequencer's input bridge directly, and a minimum buffer now sits in front of it.
   One stopped after the paced steps ended while the latch still resolved, and the pacing now lasts
   2.4 ns after each clock edge instead of 1.6 ns. Without pacing the offset moved by 1.5 mV and the
   code from 34 to 36 (tt sample 1), and pacing every 0.2 ns instead of 0.1 ns moved it 0.5 mV. A
   tighter run at reltol 1e-4 on two samples gave the same codes and offsets in 1.5 times the time.
   With these fixes, gear integration still stopped in 3 of 30 ff_hot samples, and trapezoidal
   integration, which had stopped in 2 of 30 ss_cold samples before them, ran all 93 runs of the
   three corners. The bench integrates trapezoidally.

The trim range was 2.2 sigma of the offset
   Over 30 mismatch samples the signed offset at trim code 32 had a standard deviation of 6.8 mV
   at ss_cold, against a half range of 14.9 mV. The kit gives an lv NMOS threshold sigma of about
   3.9 mV over the square root of the gate area in um2, so the 2.4u x 0.5u input pair alone gave
   5.0 mV, and the minimum-length latch NMOS added most of the rest. The input pair is now
   3.2u x 1u in two fingers (about 3.1 mV) and the latch NMOS 3u x 0.26u. In the trim bench's 30
   samples a corner on the schematic, the sigma fell to 3.4 to 4.4 mV over the corners, with a half
   range of 17.6 mV at ss_cold. In the CI run of the README, on the extracted comparator, the sigma
   is 2.62, 2.57 and 2.82 mV at tt, ss_cold and ff_hot, and the half range at ss_cold is 16.75 to
   17.75 mV, about 6.5 sigma. The trim bench prints the signed offset, and the trim_spread row holds
   the offset over the half range within 0.75 at three sigma at every corner.

The trim bench spent half its time in the clock gate
   The bench drove the comparator through a whole clock_gate of about 100 transistors. It now
   drives clk_cmp through a copy of the clock gate's last stages (14 transistors), which keeps the
   comparator's real clock edge and load. A sample of the schematic comparator took about 50 s
   instead of 85 to 95 s.

A near-balanced decision stopped a trim run
   With four-step offset searches, one ff_hot sample met an input within a few microvolts of the
   comparator's own offset, and ngspice stopped with 'timestep too small' in the regeneration. The
   searches went back to five steps. They now take four to seven steps over narrower windows. The
   offset at code 32 is found to 0.5 mV and the residuals to 0.125 mV, and a search that ends on
   its window edge counts as a failed check.

Mismatch draws follow the instance order
   ngspice draws the mismatch of each sample in the order of the instances, so moving or adding an
   instance gives every later device another draw. Compare samples one by one only between netlists
   with the same instance order, and compare spreads otherwise.

The drawn comparator took p past its budget
   Extraction added 6.15 fF to the top-plate parasitic p, which reached 48.1 to 48.4 fF against the
   45 fF budget. inp and inn ran on adjacent Metal2 tracks across the input quad (1.42 fF between
   them, which counts about twice in a differential p), and their gate stubs ran beside and across
   the tail, dip and din. Each input now rises from its gate contacts straight to Metal5, and inn
   crosses above the upper gates so that the two routes never meet. p fell to 44.6 to 44.9 fF, with
   about 1.6 fF to vss left on each input. The new routes load din 0.05 fF more than dip, which
   moved the extracted offset at tt from 0.47 to 0.97 mV, inside the trim's reach. Its cause in the
   routes is not found.

Comparator layout
-----------------

An ABBA row coupled the inputs unequally
   The first input pair was a single ABBA row, whose outer fingers saw other neighbours and routes
   than its inner ones, so the wiring loaded dip and din unequally. The pair is now a cross-coupled
   quad about the cell's axis, with the integrating nodes crossed over at the axis.

A gate stub ran along its own drain
   Where a gate contact sat beside the device's drain, its stub coupled the gate to the drain node.
   Each device now has its source beside the gate contact.

Small shapes failed the minimum metal areas
   Single vias landed on Metal1 and Metal2 pads below the kit's minimum areas (M1.d and M2.d). The
   script draws every landing wide along its metal's routing direction.

Two vias of one net failed V1.b
   Vias of the same net closer than 0.22 um failed the via spacing rule. A stub that lies too close
   to a via of its own net is bridged to it instead of getting a second via.

The extraction gives one device a whole net's diffusion
   Magic gives the whole diffusion area and perimeter of a net to one of its devices, so a dummy
   trim unit with its source on vdda carries 38 um2 and 359 um of source. It only adds junction
   capacitance to vdda, and LVS matches with it.

Sampling switch and drivers
---------------------------

Sampling skew grew with the input
   The first bootstrapped switch lifted its gate-drive node to vdda at turn-off, so at high inputs
   the gate-discharge NMOS had only vdda - vin of drive and the sampling instant moved from 109 to
   288 ps across the input range at tt. At turn-off the capacitor's bottom plate is now pulled down
   first while the gate follows its top plate, and the drive node is lifted only once the bottom
   plate is low, through a PMOS gated by it.

The gate sat 1.40 V above an old sample
   At turn-on with the previous sample still held, the gate rose faster than the top plate could
   follow (the DR-12 case). The rise of the bootstrap capacitor's bottom plate is now slow, so the
   gate can never be more than one capacitor voltage above the top plate.

The bootstrap capacitor's bottom plate went below ground
   Charge dumped from the gate-drive node pulled it to -0.19 V at turn-on. Its reset is now released
   six stages after the gate drive.

A NAND stack node and delay inverters went below ground
   Long-channel and skewed delay inverters were kicked 0.2 to 0.33 V below ground, and a NAND stack
   node was pumped to -0.18 V. Minimum-length stages and the late input at the top of the stack
   cured it in the switch. The same kind of kick took the bottom-plate driver's vss NAND to about
   -0.3 V when sw and dn fell together at the power-down entry. The driver no longer has a NAND
   (see below).

The sampler's operating point failed at ss_cold
   The run stopped with 'timestep too small' at vref. Gear integration and ``rshunt=1e12`` cured it.

The attenuation group stopped tracking before the sampling instant
   The slim driver opened the group's vin gate two gate delays after samp fell, which was 156 to
   386 ps before the bootstrapped switch opened. The group then sampled early and started towards
   vcm while the top plate still tracked, and the sampler's SNDR at 4.84 MHz fell to 49.9 dB at
   ss_cold. The DC levels did not see it. The group now has drivers of its own (dac_driver_track),
   whose track input comes from each bootstrapped switch, four stages after its gate-discharge
   line, so the vin gate opens 10 to 87 ps after the switch at every corner and crossing. The
   sampler row (62 dB) holds at every corner, with 0.9 dB to spare at ss_cold.

The sampler's record hid its third harmonic
   The sampler bench fitted a sine to 16 held samples at 31/64 of the sample rate. The third
   harmonic folded to half a bin from the tone and the fit absorbed it, so a -60 dBc harmonic read
   as 69 dB. The bench now holds 32 samples at 15/32 of the sample rate, in which every low
   harmonic has a bin of its own, and a test plants a harmonic in both phases.

A driver's vss gate went to -0.18 V
   When sw rose, the hold NMOS of the vss gate turned off one gate delay before the pass NMOS took
   over, and in that window the node was held from dn only through a PMOS, which cannot pass a low.
   The falling enable coupled it to -0.18 V in all 20 drivers. The gate is now passed from dn by a
   PMOS, held low by an NMOS, and pulled low by a third device on dn's complement, so no state
   leaves it floating. The vref gate is built the same way, with its devices at a quarter of the
   switch, because mux devices at half the switch coupled the enable's edge and lifted it to
   1.36 V. The vref NAND, whose inner node went to -0.25 V when sw fell and dn rose, is gone. Static
   NOR and NAND gates in both input orders were tried first and left inner nodes at 1.48 V and
   -0.28 V. The drivers lost four transistors each (16 and 28).

Unloaded minimum gates overshoot the rails by about 10 %
   A chain of minimum inverters with no load overshoots its rail by about 115 mV at tt with gear or
   trapezoidal integration, 1 ps steps or reltol 1e-5 alike. The gate-drain overlap couples the
   input edge into a node that nothing loads. A 1 fF load halves it and a 300 ps input edge takes
   it to 20 mV, but it never reaches zero. The drivers carry an estimated wire load on every inner
   node, and their worst terminal pair fell from 1.21 to 1.08 at tt (1.12 at ss_cold) in a block
   deck of four drivers.

A plate is lifted to 1.24 V at the end of a conversion at ss_cold
   When every sw falls together at the end of a conversion, the top plate returns to its sample
   while the plates that sat at vref are still held towards it, and one bottom plate reaches
   1.21 to 1.24 V against vdda 1.08 V. It was already there with the old drivers. Releasing vref
   early made it worse, and vcm gates four times slower still reached 1.20 V. Closing cal before the
   plates return, so that the P and N top plates move against each other, needs a change of the
   sequencer's and the clock gate's order and is not made. It keeps the terminal stress row open
   at ss_cold (1.17).

Trim selects lift the integrating node
   The sequencer loads the preset trim at the first conversion after a wake-up, and the trim
   resets to 0 at the power-down entry. When bit 5 deselects its unit (about 6 fF of channel), din
   or dip is held only by its 0.6 um reset PMOS and is lifted 0.15 to 0.22 V above vdda. It keeps
   the terminal stress row open at tt and ff_hot (1.15 and 1.16). A weak pull-up on each trim-bit
   inverter, so that the deselecting edge takes about 1.2 ns, would keep the lift under 10 mV. It
   is not made yet, because it changes the drawn trim bank.

The small group plate returns to vcm slowly at ss_cold
   The 4-unit plate of the attenuation group has a 0.8 um vcm gate, which works near threshold at
   ss_cold, so it is still 15 to 20 mV from vcm half a cycle after the sampling instant. A 3 um
   floor on that gate took the error to 0.12 mV in the dac_settling bench, but the wider junction
   on the tracking plate took the sampler's SNDR at ss_cold from 62.90 to 62.32 dB. The gate stays
   at 0.8 um. Through 4 of about 550 units the error moves the top plate by about 0.1 mV at the
   first decision, which the MSB overlap absorbs.

Model and agreement
-------------------

A command bench saw only the comparator
   A command bench's netlist holds only the blocks named in its cell key, so the model's weights
   deck stopped with 'unknown subckt cdac_array'. The model and agreement benches list every block
   that they simulate.

A .noise run of the whole comparator gave 2.4 mV rms
   The comparator's operating point with its clock high is the latch's balance point, with the
   input pair at 80 mV from drain to source, which is no state of the integration. The noise run
   now holds only the extracted input pair and tail, with their drains at their mean level over the
   integration window from a short transient, and weighs the density by that window. It uses the
   sparse solver, which the bench checks in the log. The latch and trim devices are not in this run,
   so the figure is an estimate and is printed as one.

The model's settling run took half of the model bench
   The dac_settling deck ran on for long after its last measurement and took 215 of the bench's
   456 s at tt. The model stops it at 164 ns.

The ideal model carried an offset with noise on
   The parameters of the ideal quantiser kept the default 0.3 mV latch asymmetry, so a test of the
   noise switch found the ideal model offset when noise was on. ideal_parameters sets it to zero.

A record with no tone gave a warning instead of an error
   spectrum.measure divided by a zero tone power and went on with a warning. It now refuses such a
   record with a clear error, and a test covers it.

Comparator noise of 1 LSB added less than 1 LSB squared
   A first test expected 1 LSB RMS of comparator noise to add 1 LSB squared to the error power, and
   the model gave 51.0 dB against 49.8 dB, because the redundant weights correct noisy decisions at
   the larger steps. The test uses 0.5 LSB, where the two agree within 0.5 dB.

The power-down goal read figures that no run makes
   The goal first added powerdown.supply_ua and sequencer_supply.vddd_ua, and the CI run of 8d8ff4c
   stopped it with 'this run measured no figure powerdown.supply_ua'. A goal reads the rows'
   figures, so it now adds spec.powerdown_current and spec.sequencer_powerdown_supply, and the run
   of a85f9f2 gave 4.797 uA.

The model and the transistors differ by about 1 LSB RMS
   The first agreement runs gave 1.17, 0.94 and 1.32 LSB RMS at tt, ss_cold and ff_hot, against the
   specification's 0.7 LSB. Two errors make it up. The model with noise off had no comparator
   offset, while the whole circuit with the trim preset at code 32 keeps the drawn comparator's
   systematic offset (0.97 mV at tt and 1.22 mV at ff_hot in the comparator bench). The model now
   takes that signed offset from the comparator's block run when noise is off. The second is gain.
   The model's codes span about 0.35 % less than the circuit's at tt and ff_hot. The DC levels
   show the same difference (a fit gain of 0.9762 against the model's 0.9728 at tt, 0.9813 against
   0.978 at ff_hot, and 0.12 % at ss_cold). The sampler's block run and a DC run of the front end
   (front_end_levels in benches/blocks.toml) agree on a held gain of 0.9092 and 0.9095 at tt, so the
   difference arises during the conversion and not at the sampling instant.

   A rerun of the agreement deck at tt that also recorded both top plates, outside CI, narrowed it
   down. The held difference in the whole circuit is 0.9096 of the input, and each weight moves the
   top plates by 1.8253 mV a code against the model's 1.8255 mV, so the sampler and the DAC agree
   with their block runs. The comparator does not. Read from the top plates before each decision,
   its threshold lies between -2.5 and -1.8 mV in the conversions of the largest positive samples
   and between +0.7 and +2.1 mV in those of the largest negative ones, against -0.97 mV in the
   comparator bench, whose inputs are driven through 50 ohm instead of floating. The threshold thus
   moves with the sampled input by about 2 mV per volt through the whole conversion. The same run
   shows that the top plates' common mode is not the cause. It rises by up to 115 mV during the
   first conversion after a wake-up with cal_skip, because vcm is still settling and each step of
   merged-capacitor switching moves the common mode in proportion to vref/2 - vcm. It is steady at
   about 567 mV from the fifth conversion on, where the threshold still moves with the input. Neither
   the comparator's block run nor the model holds such a term, and its cause is not found. With the
   systematic offset in the model, the CI run gave 1.06, 0.87 and 1.15 LSB RMS, and the row stays
   on the pending list. As a check outside CI, the model was run again on that run's block figures
   with a threshold that moves by 2 mV per volt of the held input, a figure read from the record
   above and not from a block run. It then agreed to 0.50, 0.50 and 0.66 LSB RMS, so this term
   accounts for the miss.

   A third attempt looked for the term in a block run, benches/model_threshold.sp in
   benches/blocks.toml. It holds the comparator on both arrays, with the cal_switch and the two
   sampling switches open on the plates. The plates are driven to a held difference of -0.8 to
   +0.8 V at 0.6 V common mode and then float, and ideal sources step the bottom plates so that the
   plates should come to a tested level. A bisection over eight conversions finds the level at which
   the comparator turns, both in the model's linear terms and as read on the plates. The run first
   measures the share of a bottom-plate step that reaches the plates, 0.96203 at tt, 0.96515 at
   ss_cold and 0.95824 at ff_hot, the first equal to the model's 527 / (527 + p). Run with
   ``signoff sim benches/blocks.toml threshold --corner tt,ss_cold,ff_hot`` on the extracted
   comparator, the turning point stayed within 0.08 mV of its value at zero over the whole range at
   every corner, in either reading (slopes of -0.04, -0.08 and -0.08 mV per volt), against the
   2 mV per volt of the whole circuit. A run at tt with nine decisions approaching the tested level
   gave the same turning points as one decision at the held level, so no memory of the large first
   decisions acts. A run at tt that stepped the bottom plates 0.3 ns after the falling clock edge,
   as the sequencer does, in place of 1.3 ns after it, also left the turning point on the plates
   within 0.04 mV of its value at zero for -0.8, +0.4 and +0.8 V (the solver's own output cut off
   the line for -0.4 V). Without the
   sampling switches the turning point moved by 6 mV per volt, from the charge of the comparator's
   input gates, which the switches' junctions cancel. The term
   therefore arises in a part that this run does not hold, the drivers, the clock gate, vcm_gen or
   the sequencer's timing. The model stayed as it was after this attempt.

   A fourth look at the top plates found the cause. The agreement deck at tt, rerun outside CI for
   its first 0.47 us with both plates, vref and vcm recorded every 0.1 ns, shows that as clk_cmp
   rises the comparator's tail pulls both plates down by about 12 mV, and that in the final
   decisions of the sample of +0.795 V held the difference jumps by +3.9 mV within 0.375 ns, while
   in those of -0.795 V it jumps by -3.6 mV. The comparator then decides on the jumped difference.
   The jump follows the weights already switched. For a positive input the positive side's large
   weights sit on vss through NMOS switches and the negative side's on vref through PMOS switches
   and the 50 ohm of the reference pin, so the two plates meet the common-mode kick through
   different paths. vref itself dips by 1.7 mV at each such edge. A 10 pF cap_cmim on vref in the
   same rerun cut the dip to 0.3 mV but the jump only from 3.9 to 3.3 mV, so most of it comes from
   the unequal switches. The threshold bench above drove all bottom plates of a side from one
   source through 50 ohm, so both plates saw the same path, which is why it found nothing.

   benches/model_ends.sp measures the term. It holds the comparator on both arrays, with one
   dac_driver a side of 527 units standing for the ten drivers and the reference behind 50 ohm. That
   driver's vref and vss switches are 8 % and 20 % narrower than the ten drivers' together, whose
   small switches sit at the 0.3 um floor, so the run may give the kick slightly off. The
   plates take a held difference with every weight on vcm and float, the drivers switch to one end
   (+1, the positive side on vss and the negative side on vref, as for a positive input, or -1), and
   a bisection finds the level at which the comparator turns. Outside CI, on the cells of the CI
   run of 4f22948, it gave thresholds of -0.97 mV in the middle and -3.91 and +2.03 mV at the two
   ends at tt, an odd part (end_kick) of -2.97 mV, with -2.03 mV at ss_cold and -3.38 mV at ff_hot,
   and even parts under 0.04 mV. The model now moves the comparator's threshold by end_kick times
   the signed share of the weights switched before each decision. Rerun on the block figures of the
   CI run of 4f22948 with these three kicks, it agreed with that run's circuit codes to 0.35, 0.50 and
   0.35 LSB RMS at tt, ss_cold and ff_hot. The clean-clone CI run of 1973305, whose model and
   agreement benches run the ends bench among their block runs, gave the same kicks and the same
   0.35, 0.50 and 0.35 LSB RMS, and model_agreement is met. The model's DC gain now follows the
   circuit's (0.9761 against 0.9762 at tt, 0.9712 against 0.9712 at ss_cold, 0.9812 against 0.9813
   at ff_hot), and its SNDR moved to 59.34, 58.75 and 58.84 dB. Once the first conversion after a
   wake-up read right, the CI run of 7687c11 gave 0.25, 0.50 and 0.25 LSB RMS, and with the
   clock gate's and sampling switches' wire loads the run of 8d7d80d gave 0, 0.43 and 0 LSB RMS.
   With the sampling switch folded, the run of 9373514 gave 0, 0.50 and 0.35 LSB RMS.

Benches
-------

The threshold bench printed no figures
   Its first runs read the step share from a .param in .control, where ngspice sees no such
   vector, and echoed elements of a vector, which echo does not expand, so the runs ended with
   'no such vector' and 'no such variable' errors and no figure. The bench now measures the step
   share itself on floating plates and echoes scalars.

A zero vector started at 0, 1, 2
   In ngspice's control language ``vector(n)`` holds 0 to n-1, not zeros, so an accumulator
   started from it carried a ramp into the trim bench's sums. The bench starts from
   ``0*vector(n)``.

The stress bench stopped judging the group's drivers
   When the driver was split, the stress script's list of judged cells kept dac_driver alone, so
   the four drivers of the attenuation group were not judged and two tests failed. The list now
   holds dac_driver_track.

The model and agreement benches shared their block runs
   The first of the two benches at a corner ran the block runs and wrote their parameters to a
   record in build/model_block_runs, which the other bench read and which stayed there for later
   runs in the same checkout. One bench's figures then rested on another bench's run, and a record
   could outlive the run that made it. Each bench now runs the block runs in its own folder and
   reads no record. In the CI run of 48a1417 the model bench, its block runs included, took 159 to
   177 s a corner, so the change adds about 8 CPU-minutes to a CI run.

The sequencer supply bench read a netlist that another run had made
   The bench took the sequencer's gate-level netlist from build/sequencer, which ``make`` rebuilt
   only when the RTL or the flow's settings were newer, so the bench could read a netlist from the
   pytest run or from an earlier checkout's run. The bench now synthesises the sequencer in its own
   run folder each time. In ``signoff sim signoff/sar.toml sequencer_supply --corner ff_hot`` on
   this change, the synthesis took 6 s of the bench's 4.4 minutes, and the bench gave the same
   4.02 uA.

Two block runs shared one folder
   Two ``signoff sim`` runs of the same configuration write to the same folder and empty it first,
   so one run's records were lost. Parallel runs take ``--out`` folders of their own.

The stress bench missed a node
   The stress deck saves only the terminal nets of the judged devices, from a list generated out of
   the cells. After the sampling switch gained a node, the list was stale and the post script
   stopped with 'node was not recorded'. The list is regenerated with
   ``python3 -m diewake.stress nodes``, and a test fails whenever it is out of date.

cal_switch is slow near mid-rail at ss_cold
   At 0.6 V and vdda 1.08 V the transmission gate is about 13 kohm, so shorted plates that start 1 V
   apart keep about 170 mV at the end of the 3.87 ns reset phase (the sampler bench prints 172 mV
   at ss_cold, 0.26 mV at tt and 0.013 mV at ff_hot). A wider switch would break the top-plate
   budget, and a gate driven past the rails would break the terminal limit. The rest is harmless,
   because the 6.9 ns track window is over fifty times the sampling network's 128 ps lag, and the
   sampler bench shows the boosted gate at most 0.80 V from its plate at turn-on (0.74 of vdda).

A short bootstrap capacitor was not caught
   A planted slip that drew the sampling switch's bootstrap capacitor 4.1 um wide instead of 14.1 um
   (87 fF instead of 300 fF) was meant to fail the sampler row. The sampler's SNDR rose instead, to
   64.35 dB at ss_cold and 75.86 dB at tt, against 62.84 and 75.15 dB with the drawn capacitor. The
   planted circuit fault on the sampler row is a sampling switch drawn 0.8 um wide instead of 8 um,
   which gives 39.76 dB at ss_cold. Whether a smaller bootstrap capacitor gains the sampler margin
   without breaking the terminal rows has not been run.
