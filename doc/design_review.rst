=========================================================
rumble-couple: second design review of the architecture
=========================================================

This is the second review of the plan "rumble-couple: architecture". It
follows "rumble-couple: design review of the architecture". The plan takes
its method from the Durham thesis "Characterisation of crosstalk defects in
submicron CMOS VLSI interconnects". This review does not change that method.
It asks where the plan's sweeps look and what the proof rows compare.

Three cases were raised from a reading of the plan, with no simulation
behind them. For each case, one small ngspice deck was written and run with
ngspice 45 on one thread. The decks use ideal elements only (R, C and PWL
sources, with each aggressor driver as a Thevenin ramp) and VDD = 0.7 V. No
kit model was run. The calculator was not run, because its coupled delay,
glitch screen and SDF min are not built yet. Where a deck needs a calculator
that is slightly wrong, it builds an ideal circuit with that error.

Every deck is run from the repository root with ``ngspice -b`` and prints
its figures as ``name = number`` lines. The lines starting with ``hand_``
hold the hand calculation, worked out in the same deck.

The hand model is a victim ``v(t) = VDD (1 - e^(-t/T))`` with an instant
kick ``k VDD`` at time tau that then decays with the same T. The value of k
is the kick measured on a quiet copy of the victim in the same deck.

The tables below have three columns:

* **case**: the figure in the case as raised. These figures were not
  simulated.
* **hand**: printed by the deck named above the table, from the lines
  starting with ``hand_``.
* **ngspice**: printed by the deck named above the table.


Case 1: worst coupled delay proved only at the calculator's own tau
====================================================================

Where
  "rumble-couple: architecture", section 7 (Delay with coupling) and
  section 9 (row "quiet, same, opposite delays and delta-d").

Case
  An aggressor switching the opposite way kicks the rising victim back
  down. The last 50 % crossing grows with tau up to the tau where the kick
  no longer takes the victim below 50 %. There the delay drops to the quiet
  value. So the worst delay sits at a jump. A calculator whose kick is
  20 mV low places the jump too early. The row compares the calculator with
  ngspice only at the calculator's own tau, so it passes while the SDF max
  is short. If the row compared point by point instead, it would fail a good
  calculator one step past its jump.

Deck and command
  ``tests/cases/review2/case1_worst_tau.sp``, run as
  ``ngspice -b tests/cases/review2/case1_worst_tau.sp``. The victim is driven
  through 1 kOhm into 50 fF (T = 50 ps). The aggressor is a 1 ps ramp through
  10 Ohm. There are two copies: the true coupling (Cc = 15.35 fF) and a
  stand-in whose kick is 20 mV low (Cc = 13.87 fF, same T). tau is swept over
  241 steps of 0.5 ps, from 0 to 120 ps.

Figures (``ngspice -b tests/cases/review2/case1_worst_tau.sp``):

==========================================  ==========  ==================  ==================
figure                                      case        hand                ngspice
==========================================  ==========  ==================  ==================
kick on a quiet victim, true / stand-in     0.30 VDD    (input)             210.1 / 190.1 mV
true worst last-crossing delay              1.61T       80.5 ps = 1.610T    80.5 ps = 1.611T
                                                                            (tau = 79.5 ps)
stand-in worst delay                        1.47T       73.8 ps = 1.476T    73.7 ps = 1.475T
                                                                            (tau = 72.5 ps)
true delay at the stand-in's worst tau      1.53T       76.6 ps = 1.532T    76.6 ps = 1.531T
difference at that tau                      4 %         3.6 %               3.7 %
SDF max short of the true worst             8 %         8.3 %               8.5 % (6.8 ps)
one step later (tau = 73 ps): stand-in      0.69T       34.7 ps = 0.693T    34.6 ps = 0.693T
one step later (tau = 73 ps): true          1.5T        76.1 ps = 1.523T    76.9 ps = 1.537T
difference one step later                   n/a         n/a                 55 %
kick shortfall giving a 5 % short max       n/a         11.7 mV             n/a
==========================================  ==========  ==================  ==================

Outcome: the case held. ngspice gives a true worst delay of 1.61T, right at
the drop, as the hand formula says. The stand-in that is 20 mV low peaks at
1.475T. Beside it, the true circuit reads 1.531T, which is 3.7 % apart, so a
row that compares only at the calculator's tau passes. Yet the SDF max is
8.5 % short. One step past the stand-in's drop, a point-by-point compare
reads 0.693T against 1.537T and fails. For the plan, this part is **not
built yet**.

Rule for the coupled-delay part
  The proof must sweep tau in ngspice independently of the calculator, with
  a fixed count of steps. Near the drop, the steps must be fine enough that
  the located maximum is well inside the tolerance (0.5 ps here). It must
  use the last 50 % crossing and take ngspice's own largest delay over the
  sweep. The calculator's largest delay, which is what goes into SDF max,
  must be within 5 % or 2 ps of that maximum, whichever is larger. Compare
  maxima, not points. The calculator's own tau search must find the largest
  last crossing up to the drop, not a value sampled beside it. By the hand
  line above, a 5 % budget on this victim allows a kick only about 12 mV
  low, so a 20 mV kick error is not good enough near the drop.

Pending
  Until the coupled-delay part and its proof exist, this case stays as the
  row ``plan:review2-case1`` of signoff/pending.


Case 2: glitch screen without aggressor alignment
=================================================

Where
  "rumble-couple: architecture", section 7 (Glitch, Worst victim, Screen)
  and section 9 (glitch row).

Case
  The plan defines alignment only for delays. For glitches it says only that
  the aggressors switch, and the nets file carries no arrival times. Take a
  quiet middle line whose neighbours have unequal drivers. With the inputs
  switched together, the two bumps peak apart and the net looks clear. In
  use, one neighbour may switch earlier, the bumps then add, and the net is
  over the limit.

Deck and command
  ``tests/cases/review2/case2_glitch_alignment.sp``, run as
  ``ngspice -b tests/cases/review2/case2_glitch_alignment.sp``. The victim
  is held low through 400 Ohm. Aggressor 1 has a 5 ps cell delay, an 8 ps
  ramp and 100 Ohm. Aggressor 2 has a 41 ps cell delay, a 12 ps ramp and
  200 Ohm. The relative switching time s (aggressor 2 input minus aggressor
  1 input) is swept over 121 steps of 1 ps, from -80 ps to +40 ps. Copies
  with one aggressor each give the single bumps. The glitch limit is 30 % of
  VDD, which is 210 mV.

Figures (``ngspice -b tests/cases/review2/case2_glitch_alignment.sp``):

==========================================  ==========  ==================  ==================
figure                                      case        hand                ngspice
==========================================  ==========  ==================  ==================
bump from aggressor 1 alone, peak / width   120 mV /    n/a                 120.4 mV / 18.4 ps
                                            ~20 ps
bump from aggressor 2 alone, peak / width   120 mV /    n/a                 119.8 mV / 25.2 ps
                                            ~20 ps
peak separation, inputs together            40 ps       n/a                 40 ps
summed peak, inputs together (s = 0)        ~120 mV     n/a                 135.9 mV
worst relative switching time               -40 ps      -40 ps              -40 ps
summed peak at the worst s                  ~240 mV     240.2 mV            240.1 mV
==========================================  ==========  ==================  ==================

The hand figure uses superposition. The bus is linear, so the largest sum is
the sum of the single peaks. It is reached when aggressor 2 switches earlier
by the separation of the peaks.

Outcome: the case held. With the inputs switched together, the sum is
135.9 mV, not 120 mV, because the tail of the other bump adds about 16 mV.
That is still below 210 mV, so the net is screened "clear". With aggressor 2
switching 40 ps earlier, the sum is 240.1 mV, which is over the limit. For
the plan, this part is **not built yet**.

Rule for the glitch screen
  The glitch on a victim is the largest summed peak over the aggressors'
  relative switching times. The nets file has no arrival times, so every
  relative time must be assumed possible. The screen aligns the individual
  peaks at the receiver pin, not the inputs. The proof must use a bus with
  unequal drivers and compare the calculator's figure with the largest peak
  from ngspice's own alignment sweep, which has a fixed count of steps. A
  proof deck that switches the inputs together does not count as a proof of
  the screen.

Pending
  Until the glitch screen and its proof exist, this case stays as the row
  ``plan:review2-case2`` of signoff/pending.


Case 3: SDF min not searched for the smallest delay
===================================================

Where
  "rumble-couple: architecture", section 7 (Delay with coupling, SDF min)
  and section 9 (coupled-delay row).

Case
  The tau sweep is refined only toward the worst delay, and ngspice checks
  only that tau and fixed alignments. SDF min is given as "best (same)" with
  no tau. When an aggressor switching the same way hits a little after the
  victim starts, the kick itself carries the victim across 50 %, and the
  delay is shortest there, not at simultaneous switching. A calculator that
  writes the simultaneous value matches ngspice at every compared tau, so
  it passes. Its SDF min is too long, which makes hold checks optimistic.

Deck and command
  ``tests/cases/review2/case3_sdf_min.sp``, run as
  ``ngspice -b tests/cases/review2/case3_sdf_min.sp``. It uses the victim
  and coupling of case 1 (T = 50 ps, Cc = 15.35 fF), with a rising 1 ps
  aggressor ramp. tau is swept over 141 steps of 0.5 ps, from -20 ps to
  +50 ps.

Figures (``ngspice -b tests/cases/review2/case3_sdf_min.sp``):

==========================================  ==========  ==================  ==================
figure                                      case        hand                ngspice
==========================================  ==========  ==================  ==================
kick on a quiet victim                      0.30 VDD    (input)             210.1 mV
delay, switching together (tau = 0)         17 ps       16.8 ps = 0.336T    16.2 ps = 0.324T
                                            = 0.34T
smallest delay                              11 ps       11.1 ps = 0.223T    11.1 ps = 0.222T
                                            = 0.22T
tau of the smallest delay                   0.22T       11.1 ps             10 ps
SDF min too long if written at tau = 0      6 ps        5.7 ps              5.1 ps
delay at tau = -20 ps                       n/a         n/a                 23.1 ps
delay for tau >= 35.5 ps (quiet)            n/a         34.7 ps             34.6 ps
==========================================  ==========  ==================  ==================

At tau = 0 the hand figure uses the measured peak kick. That peak is
slightly below the charge the edge injects, because the victim starts to
discharge during the 1 ps edge. With k = Cc/(Cg+Cc) = 15.35/50 = 0.307
instead, the same deck prints 16.3 ps (line
``hand_delay_simultaneous_ccratio_ps``), 0.1 ps from ngspice.

Outcome: the case held, with a slightly smaller gap than it stated. ngspice
gives 16.2 ps when the aggressor switches together with the victim and
11.1 ps at its smallest, with the aggressor 10 ps later. Writing the
simultaneous value as SDF min is therefore 5.1 ps too long, about 46 % of the
true smallest delay. An aggressor switching earlier only lengthens the delay
(23.1 ps at -20 ps). For the plan, this part is **not built yet**.

Rule for SDF min
  In the same-direction mode, the calculator must search tau for the
  smallest last-crossing delay and write that as SDF min. It must not write
  the simultaneous value or a value refined toward the worst. The proof
  takes the smallest delay from ngspice's own tau sweep, which has a fixed
  count of steps and covers tau both before and after the victim's own
  50 % crossing. The calculator's SDF min must be within 5 % or 2 ps of it,
  whichever is larger, on the same terms as SDF max in case 1.

Pending
  Until SDF min and its proof exist, this case stays as the row
  ``plan:review2-case3`` of signoff/pending.


Summary
=======

=======  =======================================  =========  ===============
case     ngspice figure (deck in the section)     verdict    part
=======  =======================================  =========  ===============
1        worst 1.611T vs stand-in 1.475T (8.5 %)  held       not built yet
2        136 mV together, 240 mV aligned (210)    held       not built yet
3        16.2 ps together vs 11.1 ps smallest     held       not built yet
=======  =======================================  =========  ===============

The figures in this table come from the commands named in each section:
``ngspice -b tests/cases/review2/case1_worst_tau.sp``,
``ngspice -b tests/cases/review2/case2_glitch_alignment.sp`` and
``ngspice -b tests/cases/review2/case3_sdf_min.sp``.
