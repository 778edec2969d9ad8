==========================
gouldr changes to the plan
==========================

The plan of gouldr (architecture sections 1 to 11) stands except where this
document changes it. Each change below answers a case that was found in the
plan after its first review, and each one goes through the same design review
as the plan. The findings of that review and their fixes are kept in the
design review table.

1 Stripe choice includes mismatch INL
=====================================

1.1 Case
--------

Section 4.1 chooses the smallest stripe that meets the DNL yield and the
voltage-coefficient budget, and section 4.3 has no term for the INL that
resistor mismatch causes. Unary steps of the thermometer segment add up, so the
endpoint INL at mid-scale has a spread of about 0.19 LSB (one sigma) with
2.85 x 11.1 um stripes, which section 4.1 lists at 100 % DNL yield. The inl row
runs without mismatch, and the dnl_yield row reads DNL only, so a design that
misses 0.5 LSB of INL in many parts passes both.

The numpy network model of the tool (``make mismatch``, ideal switches, seed 1,
2,000 samples, one stripe drawn per R and two per 2R path, stripe sigma from
the PDK's mismatch terms) gives the following worst INL over all 256 codes of
the 8-bit network. The last column allows 0.15 LSB, which is what remains of
0.5 LSB when the simulated INL budget (0.25 LSB) and the gradient term
(0.10 LSB) are taken in full.

=====================  ======  =======  ========  ========  ========  =========
Stripe per R (um)      Array   Sigma    INL 50th  INL 99th  INL <=    INL <=
                                        (LSB)     (LSB)     0.5 LSB   0.15 LSB
=====================  ======  =======  ========  ========  ========  =========
2.85 x 11.11           1 x 1   0.82 %   0.28      0.58      97.0 %    2.9 %
5.73 x 22.60           1 x 1   0.41 %   0.14      0.29      100 %     59.0 %
5.73 x 22.60           2 x 2   0.20 %   0.07      0.15      100 %     99.2 %
=====================  ======  =======  ========  ========  ========  =========

1.2 Change
----------

Section 4.1 is changed so that the tool searches over the stripe width, the
number of stripes in series and the number of strings in parallel that make
one R. A candidate is kept only if the network alone settles from full scale
to 0.5 LSB at ss within 18 ns, with every stripe's capacitance to the
substrate included. Of the kept candidates the tool chooses the smallest whose
predicted yield is at least 99.5 % for both of the following, in the same
mismatch samples:

* DNL of 0.5 LSB or less at every code,
* INL of 0.5 LSB or less at every code, where each sample's INL curve has the
  tool's predicted systematic INL curve added to it code by code. That curve is
  the worse of ss and ff at each code, plus the gradient term of the placement
  that the tool finds for that candidate, taken with both signs.

Where no candidate reaches 99.5 %, the tool reports the best candidate and its
yield, and the ``inl_mismatch`` row goes through the out-of-reach route with
that figure. The budget split of section 4.3 is the tool's to move within the
0.5 LSB limit. At 5.73 x 22.6 um in a single stripe per R, the mismatch INL at
the 99.5th percentile is about 0.30 LSB, so the simulated terms and the
gradient term must then stay within 0.10 LSB each.

Section 4.3 gains the line "INL, resistor mismatch" with the 99.5th percentile
of the mismatch INL as its first estimate, and the tool prints it beside the
other terms. Section 8.1 gains the row ``inl_mismatch``: ``static.inl_lsb`` at
most 0.5 LSB in every one of the 40 mismatch samples at the typical corner. It
is a row of the project's own configuration, and it reuses the 40 runs that
the dnl_yield row already makes. Because 40 samples pass a poor design too
often, section 8.4 also compares the spread of INL over the 40 ngspice samples
with the tool's prediction, within 20 %.

Note that arrays of more than one stripe per R multiply the capacitance on the
ladder and on ``out``. A 2 x 2 array of 5.73 um stripes gives about 21 ns of
network settling at ss and about 24,000 um2 of stripes, so the settling
constraint above removes it. The source unit keeps the stripe width as a
parameter so that it follows the study.

2 Series trim only, and the end points are held to the transfer function
=========================================================================

2.1 Case
--------

Section 3 allows an output trim by balanced pairs of tri-state source units
that shunt ``out`` to VREF/2. Such a shunt pulls Rout into range but also
scales the swing about VREF/2. For a network resized to 1059 Ohm at tt, which
is 1218 Ohm at ss, the shunt that brings Rout to 1100 Ohm at ss scales the
swing by 1100 / 1218 = 0.90. Code 0 then gives about 12.9 LSB instead of
0.5 LSB, and code 255 about 243 LSB instead of 255.5 LSB. INL and DNL use the
endpoint line and an LSB from the same run, so both still pass, and the
Verilog model is compared at tt only. A block with a 12 LSB error against the
transfer function of section 3 would be signed off.

2.2 Change
----------

The shunt trim is dropped from section 3. The only output trim that the study
may try is a series trim at ``out``, which leaves the unloaded transfer
function unchanged.

A series trim can only add resistance, and no fixed trim meets both Rout rows,
because the ratio of Rout at ss to Rout at ff in simulation (1.36) is larger
than 1100 / 900. A series trim therefore needs a network sized below 1 kOhm
(about 820 Ohm, with R near 6.6 kOhm) and a trim value selected for each part,
with trim inputs, a default setting and a rule that selects the setting from
the measured Rout. That changes the ports of section 2, the peak current that
the straps carry (about 1.3 mA at ff) and the capacitance on ``out``, whose
switch carries the full swing. The rout study designs such a trim only after
its untrimmed attempt, and the trim goes through this review before it is
built, with these figures as its first cases.

The static bench of section 8.2 prints two more figures, and the project's own
configuration holds them at every corner, at the trim setting that the rout
rows use. Both are in LSB of VREF / 2^N at that corner's VREF.

==================  ==================================================  ======
Figure              Definition                                          Limit
==================  ==================================================  ======
zero_error_lsb      abs(V(0) - VREF / 2^(N+1)) / LSB                    0.5
full_scale_lsb      abs(V(2^N - 1) - VREF (2^N - 1/2) / 2^N) / LSB      0.5
==================  ==================================================  ======

3 Switches sized at the worst corner
====================================

3.1 Case
--------

Section 4.2 sets Ro to 1 % of 2R with Ro,n equal to Ro,p at the typical
corner. The switch resistance rises faster over the corners than the stripes
do, because the ss corner takes a lower VREF (3.0 V) and a higher temperature
(100 C) while the stripes move only by the sheet corner. A DC run of the kit
models at L = 0.5 um and a 10 mV drain voltage gives the following Ro times W,
with the gate at the full VREF of each corner.

======  ========  ===========  ===========
Corner  VREF (V)  NMOS (kOhm   PMOS (kOhm
                  um)          um)
======  ========  ===========  ===========
tt      3.3       2.12         6.79
ss      3.0       2.97         9.29
ff      3.6       1.57         4.91
======  ========  ===========  ===========

Sized at tt, the NMOS takes about 1.19 % of its path at ss with the stripes
at the high section, and 1.34 % in the extracted source unit, whose diffusion
contacts add about 10 %. The INL that the switches cause at ss is small either
way (about 0.035 LSB in a schematic run of the review, design review case 20),
so the change is made for the margin of the source unit rows at the worst
corner and not for INL.

3.2 Change
----------

Each switch is sized from the tool's own characterisation so that Ro is at
most 1 % of its path at every corner, where the path at a corner takes that
corner's resistor section and 2R is that of the sized network. The worst
corner is ss for both devices, which gives 16.2 um for the NMOS and 50.6 um
for the PMOS, and about 131 Ohm and 134 Ohm at tt. Each switch is drawn as
eight fingers and netlisted as one instance of one finger with m = 8, because
a wide device of several fingers at these widths falls in a model bin that
ngspice cannot evaluate (design review case 19). The two stripes of a path are shortened by the mean of Ro,n and Ro,p at
tt, so the path is still 2R at the typical corner. Ro,n and Ro,p are then
equal at ss and within about 3 % at tt and ff, inside the source unit row of
0.8 to 1.25.

The b7 fault of section 8.3 shrinks the wider NMOS tenfold as one finger of
1.62 um, which stays inside a model bin. Its INL is smaller than with the
narrower switch, and the margin by which the fault is caught is reported
rather than designed for. The switch gate load grows by
about 20 %, and the vref driver of each level shifter is sized for it.

With the trimmed network of section 5 (2R of 11.4 kOhm) the switches grow
to 8 x 2.96 um and 12 x 6.015 um. A switch takes at least eight fingers and
as many more as keep each finger at 6.5 um or less, because the extracted
unit read the PMOS 36 % above its schematic resistance with 8 fingers of
8.91 um (``np_ratio`` 1.31 at ff, over 1.25), against 7 % with the 6.415 um
fingers of the untrimmed design. Each contact column of the extraction adds
a resistance that grows with the finger (gouldr:study:contact_extraction).
With 6.015 um fingers the extracted ``np_ratio`` is 0.85 to 0.90.

4 Warm sweeps in the static and rout benches
============================================

4.1 Case
--------

The stripe model of the PDK lowers its resistance with the field along the
stripe without a bound, so a stripe with more than about 145 V across it has a
negative resistance, and the DC equations of the block have false roots that
rest on one or two such stripes. In the first schematic runs of the static
bench, 5 of the 40 mismatch samples at tt started their code sweep on such a
root (``out`` at about 63 V, one stripe of path t7 at -123 V and +65 V), and
the tt run slid onto one at code 2. A ``tf`` at each code, as section 8.2 has
it for the rout bench, starts a cold operating point at every code, and gave
63 Ohm at codes 224, 225 and 239 at tt for the same reason.

Under the kit's own compatibility mode (``ngbehavior`` hsa, which the sign-off
sets for every simulation), an iterate that overflows the field term of the
stripe model is an error, and ngspice falls back on a cold start. The
gouldr_dac6 sweep at tt then left the branch at its first point even with the
changes below. Gmin steps at every point (``noopiter``) kept it on the branch
at tt, at 30 s for 74 points, but took 2 to 5 minutes for each 8-bit run and
still failed in some samples. A continuation in VREF at each code, bits that
move in quarter steps, a transient staircase, a larger gmin, other pivot
tolerances and the KLU solver did not help or cost too much.

4.2 Change
----------

Both benches step the code in one warm ``dc`` sweep, which starts ten points
early with ``vref`` rising from 0 V to VREF and the bits of code 0 applied. A
Newton run of up to 400 iterations per point (``itl2``) keeps a flipping level
shifter from falling back on a cold start at most points.

The project's sign-off configurations run ngspice in its default mode
(``unset ngbehavior`` after the kit's setting). Where both modes converge they
give the same figures (gouldr_dac6 at tt: INL 3.96669e-3 LSB in the default
mode and 3.96671e-3 LSB in the kit's mode with gmin steps at every point).

The rout bench measures Rout at each code as the rise of ``out`` for a 10 uA
test current into ``out``, from two such sweeps, in place of a ``tf`` at each
code. At code 0 at tt the two methods agree within 3 ppm (1000.336 Ohm against
1000.339 Ohm).

The figures take code 0 from the eleventh point, where ``vref`` has reached
VREF, so the definitions of INL, DNL, zero error and full-scale error are
unchanged. Each bench voids its run when a sweep stops short, when ``out``
lies more than one LSB outside the rails at any code, or when the current
drawn from ``vref`` leaves 0 to 2 mA at any code (about 1 mA at mid-scale),
because a false root of two stripes past the pole can keep ``out`` inside the
rails. A voided run gives no figure, and its row is reported as not measured.

4.3 Sweep order and solver settings
-----------------------------------

With the trim in place, the warm sweeps of section 4.2 still left the branch
in 14 to 16 of the 40 mismatch samples at tt and in the nominal tt run, at
three kinds of point. The benches were changed as follows, and each change
was run on the failing cases (gouldr_dac8 at tt, at ss and in samples 1, 3,
10, 16, 22, 24 and 39, which all then converged).

* The first point of each sweep, where ``vref`` is 0 V and every switch is
  off, starts every node at 0 V (``.nodeset all=0``). From the solution of the
  sweep before, or from the device models' own starting values, the Newton
  run kept ``out`` at 5.4 V at tt, or found a root with current circulating
  through stripes past their pole at ss.
* The code sweeps take the MSB value in order and the LSBs in a Gray order
  that runs forward for even MSB values and backward for odd ones, and the
  trim selection takes the settings in Gray order, so that one level shifter
  flips at each step (a test holds this for both variants). A step that flips several
  shifters at once (code 127 to 128, trim setting 3 to 4) sent Newton runs to
  roots with ``out`` near -1 V. The decks put the results back in code order
  and map each point of the trim sweep to its setting before the rule picks.
* A 1 TOhm shunt on every node (``rshunt``) keeps Newton iterates from
  overflowing the stripe model's field term in samples 1, 10 and 22. It
  moves ``out`` by under 1e-4 LSB. A shunt of 1 GOhm also worked but moved
  the full-scale error by 0.015 LSB, so it was not kept.
* ``reltol`` is 1e-5, and 1e-6 in the rout bench. Each node may lie
  reltol |v| + vntol from its root, and Rout is the difference of two sweeps
  10 mV apart. At the default of 1e-3 codes where many switches flip read up
  to 135 Ohm off (865 Ohm at code 224 at tt against 968.6 Ohm at 1e-5 and
  1e-6), and 1e-5 still allows 7 Ohm at ff.
* Every guard reads its condition into a flag that starts at 0 and voids the
  run unless the flag is 1, and every comparison is written with ``gt``,
  ``lt``, ``ge`` and ``le``. ngspice drops the spaces inside the brackets of
  an ``if`` line that holds ``v()`` (``(low lt -lsb)`` becomes ``lowlt``) and
  reads the condition as false with only a warning, which had disabled the
  rails guard of the rout bench, an ``if`` on a vector that cannot be
  evaluated is false as well, and ``>`` or ``<`` on a ``let`` line is read
  as a file redirection.
* The decks need ngspice's default mode, which the sign-off configurations
  set, because in the kit's compatibility mode every point of a sweep is a
  cold start and ``.nodeset`` acts at every point. The stand-in tests run in
  the same mode.

4.4 Transient staircase at VREF of 3.5 V and above
---------------------------------------------------

At ff every dc run of the static and rout benches was voided, before and
after the changes of section 4.3. While a MOS device holds less than 3.5 V at
the last iterate, ngspice clamps a rising drain voltage at its next iterate
to 4 V, and from 3.5 V up to three times the old voltage plus 2 V. At VREF
3.6 V the off devices hold 3.6 V, so the iterates drive the 5 V devices to
tens of volts and some stripe past its pole. With ``vref`` held at 3.49 V the
same code sweep ran clean, and at 3.52 V it fell back on gmin stepping at
60 codes. The switch point is set between the tt and ff corners, because
one clean run at 3.49 V leaves no margin.

When the corner's VREF is above 3.4 V, the static and rout benches, and the
trim selection of the step and supply benches, therefore run a transient
staircase instead of the dc sweeps. Every node starts at 0 V, ``vref`` rises
over 200 ns, each trim setting and each code is held for 40 ns with 1 ns
edges and in the same order as the sweeps, the time step is at most 1 ns,
and each point is read 2 ns before the next edge. The rout bench holds each
code twice, with the test current on in the second hold. The transient takes
a reltol of 1e-3, which gave the same reads as 1e-5 in about 60 % of the time
points, because every read comes after tens of steps from a settled point.
The guards, the rule and the printed figures are those of the dc path.

The same staircase serves where a dc run leaves its branch at a lower VREF.
When the trim sweeps or the code sweeps of a dc run end with ``out`` more
than one LSB outside the rails, the current from ``vref`` outside 0 to 3 mA
or an Rout that is not positive, the bench notes it and runs the transient
path instead, and that path's result goes through the same guards. This
measures gouldr_dac8 sample 7 and gouldr_dac6 sample 20 at tt, whose trim
sweeps landed on false roots, at the cost of one transient path each.

With the transient path forced at tt, gouldr_dac8 gave INL 3.27705e-2 LSB
against 3.27723e-2 LSB from the dc path, every code within 7.7e-5 LSB of a dc
sweep at a reltol of 1e-7, and Rout within 0.102 Ohm of that sweep at every
code (the same setting, 1000.52 Ohm against 1000.50 Ohm at mid-scale). At ff
it gave INL 4.31e-2 LSB and Rout 964.7 to 966.4 Ohm without an error, in
213 s and 353 s on one thread, against about 25 s and 35 s for the dc runs
at tt.


5 Series output trim
====================

5.1 Case
--------

The untrimmed network gives Rout of 999.0 to 1000.3 Ohm at tt, 1149.8 to
1151.5 Ohm at ss and 848.1 to 849.4 Ohm at ff (schematic sign-off runs of
issue 6, the ff run printed but voided), so rout_max misses at ss and
rout_min at ff. Section 2 of this document leaves a series trim at ``out`` as
the only trim.

A switch that shorts a series segment at ``out`` carries the full swing. A
transmission gate of 10 um NMOS and 10 um PMOS (``g5v0d10v5``, L 0.5 um,
gates at the rails) has 296 Ohm at 0 V and 1969 Ohm at 1.95 V at ss, so its
resistance moves by a factor of 6.6 over the codes. A bypass switch small
enough against a trim step of some tens of ohms would be several hundred um
wide, with more capacitance on ``out`` than the settling row allows.

5.2 Change
----------

The network drives an inner node ``core``, and the trim joins ``core`` to
``out``. It is a fixed resistor Rf in parallel with three switched branches.
Branch k (k = 0, 1, 2) is a resistor of Rb / 2^k in series with a
transmission gate of 2^k unit gates, which conducts when trim input
``trimk`` is high. For a setting s with bits s_k,

    Rtrim(s) = 1 / (1 / Rf + sum over k of s_k / (Rb / 2^k + Ron_k(Vout)))

Because the branches sit in parallel with Rf, a change of a gate's
resistance reaches Rtrim reduced by the factor
(Rtrim / (Rb / 2^k + Ron_k))^2, which is 0.1 to 0.3 for the design below.
Every trim resistor is built from one trim stripe of ``res_xhigh_po`` at
5.73 um (the widest, where the heads are the smallest share), in parallel
copies: Rf is ``fixed`` stripes and branch k is ``multiple`` x 2^k stripes.
The trim therefore follows the network over the resistor corners to within
the heads, which move less than the body.

Each trim stripe is at least 8 um long. The body resistance of the kit's
stripe model turns negative at a voltage that grows with the stripe's length
(19 V across a 2.3 um stripe, 66 V across 9.5 um, 105 V across the
network's 16 um stripes). With 2.3 um stripes, 14 of 40 mismatch samples at
tt and the rout run at tt landed on false roots in the trim loop (``core`` at
-8.6 V and a branch node at +9.0 V, ``out`` at -1.1 V), and all of them
converged once the same resistances were drawn from 9.6 um stripes.

The network is sized for the product case of section 3 of the plan. At tt and
mid-scale the default setting gives Rtrim,default, and the network takes
R0 - Rtrim,default, so R = 2^(Nu-1) (R0 - Rtrim,default) and the equations of
section 3 of the plan hold for it. Rout at tt with the default setting is
1 kOhm. The default setting is the point at which the network is sized, and
it misses both Rout rows at ss and ff, so every part is trimmed. The
switches stay at 1 % of the new 2R at the worst corner, and the stripe search
of section 1 of this document runs again for the new R.

The tool characterises each gate device of the kit at tt, ss and ff with a
DC sweep over the output range (conductance per um, 50 mV steps) and an AC
run at mid-rail (capacitance per um). It searches the trim stripe value
(500 to 1600 Ohm), the number of stripes in Rf (1 to 4), the unit NMOS width
(1 to 8 um), the PMOS to NMOS ratio (2 to 4) and the default setting. A
design passes when, at the setting that the rule below picks, Rout lies
within 50 Ohm of 1 kOhm at every corner and output voltage, and its gates
add at most 0.25 pF at ss. Of the passing designs the tool keeps the one
with the largest network, because a smaller network draws more current and
has shorter stripes, and then the one with the least deviation. The
following design is the tool's choice (``make size``).

==========================  ===========================================
Quantity                    Value
==========================  ===========================================
Trim stripe                 5.73 x 9.555 um, 3400 Ohm at tt
Rf                          8 stripes in parallel, 425 Ohm
Rb (branch 0, 1, 2)         4, 8 and 16 stripes, 850, 425 and 212.5 Ohm
Unit gate                   NMOS 4 um, PMOS 2 x 8 um, L 0.5 um
Total gate width            28 um NMOS, 112 um PMOS
Default setting             2 (``trim1`` high)
Network Rout at tt          712.4 Ohm (R 5.70 kOhm, 2R 11.4 kOhm)
==========================  ===========================================

The following ports are added after ``b7``, so the port order becomes
``b0`` to ``b7``, ``trim0`` to ``trim2``, ``out``, ``vref``, ``vlogic``,
``vss``.

========  =========  ======  ===============================================
Port      Direction  Domain  Description
========  =========  ======  ===============================================
trim0..2  input      vlogic  Output resistance setting, trim2 is the MSB
========  =========  ======  ===============================================

The trim inputs are static and must always be driven, because a floating
input gives an unknown setting and can draw current in its level shifter.
Each passes through a level shifter of the data bits. The shifter output,
low when the input is high, drives the gate's PMOS, and one ``vref``
inverter drives its NMOS, so both devices of a branch follow one latch.
gouldr_dac8 then has 22 level shifters and gouldr_dac6 20. The trim inputs
take no part in the decoder's equal depth.

The setting is chosen by this rule, at test and in every bench run (each
corner and each mismatch sample):

1. For each setting s = 0 to 7, Rout is measured at mid-scale (code
   2^(N-1)) as the rise of ``out`` for a 10 uA test current into ``out``.
2. The setting whose Rout lies nearest 1000 Ohm is chosen. Of two settings at
   the same distance the lower is chosen.

The gates are at their highest resistance near codes 150 to 170, not at
mid-scale, so the rule does not measure the worst code. The rout bench holds
every code at the chosen setting. The benches print the setting and its
mid-scale Rout, and every figure of the run is taken at that setting. The
unloaded output carries no current through the trim, so zero_error and
full_scale_error hold for any setting, and they are measured at the chosen
one.

The tool predicts the following from its network model and the gate runs.

====================================  =======================================
Figure                                Prediction (``make size``)
====================================  =======================================
Rout at tt, setting 2                 966 to 1004 Ohm over the codes
Rout at ss, setting 7                 971 to 1033 Ohm over the codes
Rout at ff, setting 0                 965 to 966 Ohm over the codes
Peak current from vref                1.48, 1.17 and 1.90 mA at tt, ss, ff
Settling at ss, with the trim         15.75 ns (Elmore estimate)
====================================  =======================================

The peak current replaces VREF / (4 Rout) in the strap estimate of the tool,
because the termination and ladder paths add to it, and the straps are sized
from it with the layout. The benches' window on the current from ``vref``
becomes 0 to 3 mA. The settling estimate of the tool adds Rtrim in series
and the gate capacitance on ``out`` and the trim stripes' capacitance on
``core``. With the gates on ``out``, the plan's limit of 0.25 pF on ``out``
gives way to the settling row itself.

5.3 Rout study
--------------

The rout study has made two attempts on the schematic. The first, untrimmed,
missed both Rout rows as section 3 of the plan expects. The second, with the
series trim at the setting that the rule picks, meets both at every corner
in simulation, with the setting chosen at each corner.
The following figures come from the sign-off runs named in the last column.

==========  =======  ========  ==================  ==================  =================  ==================
Attempt     Variant  Setting   tt (Ohm)            ss (Ohm)            ff (Ohm)           Run
==========  =======  ========  ==================  ==================  =================  ==================
Untrimmed   dac8     none      999.0 to 1000.3     1149.8 to 1151.5    848.1 to 849.4     CI of issue 6,
                                                                       (run voided)       c17867f
Trimmed     dac8     2, 7, 0   968.6 to 1006.2     973.4 to 1035.9     964.7 to 966.4     CI of issue 7,
                                                                                          49a9ca3
Trimmed     dac6     2, 7, 0   968.9 to 1006.2     973.7 to 1035.8     964.8 to 966.4     CI of issue 7,
                                                                                          49a9ca3
==========  =======  ========  ==================  ==================  =================  ==================

Over the 40 mismatch samples at tt the rule picked setting 2 in every
sample of gouldr_dac8, and Rout lay within 967.4 to 1008.3 Ohm at every code
(``signoff sim signoff/dac8.toml rout --schematic --samples 40 --at
cload=2p`` at 3da9165, with samples 9 and 30 run again by hand with the
fallback of section 4.4 at 49a9ca3). Both end points lie within 0.0025 LSB of
section 3's transfer function at every corner at the chosen setting.

6 Layout of gouldr_dac8
=======================

6.1 Case
--------

Section 6 of the plan gives the four bands, the placement study and the
straps, but not how the bands are joined or fed, and it sizes the straps
from a peak current of 0.83 mA, where the network model gives 1.90 mA at ff
(section 5.2 of this document). The first extracted runs of the drawn block
also showed that the decoder and level shifter of section 5 of the plan,
built from strength 1 cells, miss the 2 ns logic budget once the wiring is
in (level shifter path 2.05 ns at ss with 12 fF on each decoder output, on
the schematic with that wiring added by hand).

6.2 Change
----------

Each band is a cell of its own, and the top cell joins them. From the
bottom, the block holds the decoder row, the level shifter row (22 shifters
abutted), the switch row and the resistor array, with a routed channel
between each pair (metal 3 tracks, metal 2 verticals, one track per net
where the spans overlap). ``out`` leaves the array on its top edge, and
every other port is on the bottom edge. The following table gives the
bands as drawn by ``make``.

==================  ===============  ================================================
Band                Size (um)        Contents
==================  ===============  ================================================
Resistor array      531.0 x 40.5     dummy, the 47 network stripes in the placement
                                     order, dummy, the 36 trim stripes, p-tap ring
Switch row          253.5 x 43.1     the 21 unit switches, each split into two
                                     halves mirrored about the vss strap, and the
                                     trim's transmission gates and inverters
Level shifter       12.86 x 23.76    one shifter, 22 abutted in a row
Decoder row         93.8 x 7.1       29 gates and four taps in one row
==================  ===============  ================================================

The changes against the plan are these.

* The straps are sized from the model's peak current at ff, 1.91 mA at
  vref 3.6 V, not from 0.83 mA. It is the current from ``vref`` of the
  trimmed network of section 5 (R 5.70 kOhm) with its termination and
  ladder paths. Each strap is metal 1 and metal 3 over the
  full row: vss 6 um wide with the whole current, and a vref strap of 3 um at
  each edge of the row with half of it. Each half is 127.75 um long, from
  the inner edge of its feed 1 um from the row's centre to the row's end,
  which gives 0.0494 LSB by the tool's strap estimate against the 0.05 LSB
  budget. The estimate leaves out the feeds and the spine. Both are fed from the row's centre by metal 4, and a metal 4 spine
  takes vref, vss and vlogic from the bottom edge to the feeds and to the
  rails of the shifter and decoder rows. The array's vss rail is reached by
  a metal 4 riser past the right end of the switch row.
* The sw wire of each path is 2 um of metal 2 in the array (1.81 Ohm, equal
  for every path), and the links between the two stripes of a path run on
  metal 3 at least 1 um wide, widened to hold each link under about 9.4 Ohm.
* The decoder is two 2-bit thermometers (b7 and b6, b5 and b4) and one
  combining level, so each input feeds three gates and each inner net up to
  seven. Its gates are of strength 4 (``buf_4``, ``or2_4``, ``and2_4``,
  ``a21o_4``), except the padding buffers of the LSB paths, and each level
  shifter's input inverter is ``inv_2``.
* Both sign-off configurations set ngspice's KLU solver for every run. One
  operating point of the extracted block took about 250 s with Sparse 1.3
  and about 10 s with KLU, with ``out`` equal to seven digits.

The placement study of section 6 of the plan keeps the inner/outer
interleaved order, at 0.202 LSB worst case under the quadratic gradient
against the 0.10 LSB budget (centre-out 0.412 LSB, adjacent pairs 0.392 LSB,
``make size``). The budget line stays over and is listed as open.

6.3 Figures after extraction
----------------------------

The following figures of gouldr_dac8 come from ``signoff run
signoff/dac8.toml`` on 9c4f8da, every row on the rc-extracted block, with the
static and rout benches of section 7 (46 measured codes). The trim
settings that the rule picked were 2, 7 and 0 at tt, ss and ff.

======================  ===========  ===========  ===========  ==========
Row                     tt           ss           ff           Limit
======================  ===========  ===========  ===========  ==========
inl (LSB)               0.111        0.115        0.142        0.5
zero_error (LSB)        0.0126       0.0128       0.0138       0.5
full_scale_error (LSB)  0.0091       0.0093       0.0093       0.5
rout_min (Ohm)          982.6        992.1        975.2        900
rout_max (Ohm)          1018.5       1052.1       978.4        1100
settling (ns)           18.05        20.74        16.20        20
logic_rejection (dB)    112.0        111.3        112.3        40
level_shifter (ns)      1.699        2.031        1.567        1.8
glitch (pV*s)           74.3         90.0         60.6         stretch
======================  ===========  ===========  ===========  ==========

Over the 40 mismatch samples at tt, INL lay between 0.111 and 0.375 LSB and
DNL between 0.084 and 0.208 LSB, so dnl_yield is 1. The bounding box is
83,626 um2 against the 20,000 um2 of the stretch row. Settling misses at ss,
where the extraction adds 188 fF on ``core`` and 110 fF on ``out``, and the
level shifter path misses at ss (design review, findings 47 and 48).

7 Measured codes in the static and rout benches
===============================================

7.1 Case
--------

On the rc-extracted gouldr_dac8 (about 31,000 resistors and 1,100 devices) an
operating point takes about 29 ms per Newton iteration against 1.7 ms on the
schematic, and a dc sweep point about 23 iterations. The static bench of
section 4 of this document, with 256 codes and 36 trim points, then takes
about 3.4 to 3.7 minutes per run (201 s in a sign-off call at tt, 223 s
beside other runs), and the sign-off runs it at 3 corners and in 40
mismatch samples.
Architecture section 10 moves a run that exceeds its share of the CI time to
a shorter bench.

7.2 Change
----------

The static and rout benches measure a subset of the codes and rebuild the
others in the control block. With u the unary level and l the binary part
(code = 2^Nb u + l, top = 2^Nb - 1), the subset holds every l at u = 0 and
l = 0 and l = top at every other u. Each other code is

    V(u, l) = V(u, 0) + V(0, l) - V(0, 0) + e(u) w(l)

with e(u) = V(u, top) - V(u, 0) - V(0, top) + V(0, 0) and
w(l) = (V(0, l) - V(0, 0)) / (V(0, top) - V(0, 0)). The term e(u) w(l) carries
the change of the binary span with the unary level. A measured code keeps
its measured value. The subset sizes are given in the following table.

=========  ====  ====  ===============  =============
Variant    Nb    Nu    Measured codes   Sweep points
=========  ====  ====  ===============  =============
dac8       4     4     46 of 256        56
dac6       2     4     34 of 64         44
=========  ====  ====  ===============  =============

The sweep points include the ten points of the vref ramp. The sweep starts
from the network at rest and stays one warm dc sweep. It takes l at u = 0 in
reflected Gray order, which ends at l = 2^(Nb-1), then steps to u = 1, l = 0
(one binary bit and one unary level), and from there alternates between a
change of u by one and a flip of every binary bit. A B source maps the sweep
index to the code through a table that is exact at each integer index, and
the bits decode the code plus one half as before. The transient path of
section 4.4 steps through the same points in the same order.

The rout bench takes the subset in both sweeps, rebuilds both curves and
takes Rout at every code from them, so rout_min_ohm and rout_max_ohm stay
over all codes. The supply bench is unchanged apart from the decoding of
the mid-scale code.

The output of the static bench carries no dc current, so the trim setting
cannot move it. The static bench no longer runs the rule of section 5. It
holds the trim design's default setting (setting 2 for both variants) and no
longer prints trim_setting or trim_rout_ohm, which no sign-off row reads.
The rout, step and supply benches keep the rule.

The subset was also tried with the ends of both binary halves at every level
(l = 0, h - 1, h and 2^Nb - 1, 76 codes for dac8, each half rebuilt apart),
after the design review (finding 56). On the extracted block at ss, the
order 0, h - 1, h, 2^Nb - 1 left the branch and fell back on the transient
staircase, and the order 0, h - 1, 2^Nb - 1, h needed dynamic gmin stepping
at ten points and had not finished after nine minutes (``signoff sim
signoff/dac8.toml static --corner ss``), where the 46-code sweep ran clean
at every corner and in every sample of the sign-off run in section 6.3. The
46-code subset stays, and finding 56 stays open.

7.3 Check on the extracted block
--------------------------------

The following figures of gouldr_dac8 at tt come from ``signoff sim
signoff/dac8.toml static --corner tt --samples 0`` with the new deck, and
from the deck of section 4 of this document run with ngspice on the same
extracted netlist.

==================  ==============  ==============  ============
Figure              Full sweep      Rebuilt         Difference
==================  ==============  ==============  ============
inl_lsb             0.10841         0.11117         +0.00276
dnl_lsb             0.03265         0.03270         +0.00005
zero_error_lsb      0.012566        0.012566        0
full_scale_lsb      0.009061        0.009061        0
inl_mid_lsb         0.07831         0.07831         0
==================  ==============  ==============  ============

The measured codes agree with the full sweep within 2e-4 LSB. The rebuilt
codes lie within 0.011 LSB of it, and the gap grows with u by about 0.0007
LSB per level (code 250 is the worst). On the extracted block the binary
part's error pattern changes with u in a shape that w(l) does not hold, which
the schematic does not show (0.0027 LSB there). Superposition without the
e(u) term is off by up to 0.054 LSB on the extracted block.

The rout bench was compared in the same way. Its rebuilt curve lies within
1.64 Ohm of the full sweep (code 104), and the measured codes within 0.42 Ohm,
which is the spread that a reltol of 1e-6 allows between two warm sweeps
taken in different orders. rout_min_ohm reads 982.59 Ohm against 982.62 Ohm
and rout_max_ohm 1018.54 Ohm (code 111) against 1019.61 Ohm (code 105), so
the rebuilt maximum reads about 1 Ohm low.

The following run times on one thread each are those of the ngspice runs
alone. Extraction adds about 75 s to each ``signoff sim`` call.

=========  ===========  =======  ==========
Bench      Full sweep   Subset   Points
=========  ===========  =======  ==========
static     223 s        64 s     56
rout       369 s        175 s    36 + 112
=========  ===========  =======  ==========

The rout points are the two trim sweeps and the two code sweeps.

A lone error at a code outside the subset (a single open switch state that
only one code combines, for example) is not seen by either bench. The
stand-in tests that plant such errors are kept as listed misses.

8 Extracted runs within the CI limit
====================================

8.1 Case
--------

A clean-clone CI run at 9e9ba31 took 54 min 13 s and about 212 minutes of
CPU on an 8-core machine, so it needs about 106 minutes on 2 cores against
the 60-minute limit. Two checks had been narrowed to save time. The static
bench measured 46 of 256 codes at every corner, which reads a tenfold
weaker NMOS of the binary MSB switch under the inl limit (design review,
finding 56), and the short unary path was judged by the inl row, where the
plan's fault list asks for DNL.

8.2 Every code at the corners
-----------------------------

At tt, ss and ff the static bench sweeps every code in one warm dc sweep.
The unary level takes its values in order and the binary part a reflected
Gray order, forward at even levels and backward at odd ones, so each step
flips exactly one level shifter. A step to the next level keeps the binary
part and flips one unary shifter. In a mismatch sample the bench keeps the
46 measured codes of section 7 and rebuilds the rest, because the sample
runs are 40 of the 43 static runs. The deck reads the kit's
``MC_MM_SWITCH``, which the sign-off sets to 1 in a sample, and takes its
code table and its sweep from it. The transient path at ff steps through
the same order.

A sample's rebuild cannot see an error of the binary part whose shape
changes with the unary level, which is what a weak binary switch gives. For
a fixed b3 the network is linear, so each half of the binary codes holds
superposition, but the rebuild's one bend per level cannot follow the jump
between binary values 7 and 8. The following figures of the ``gouldr_dac8``
schematic with the b3 NMOS a tenth as wide (one finger) come from
``signoff sim signoff/dac8.toml static --schematic`` on a copy whose netlist
holds that switch, and the rebuilt column applies the rebuild of section 7
to the same runs' 46 codes, with no mismatch.

======  ===============  ===============  ===============
Corner  inl, every code  inl, 46 rebuilt  dnl, every code
======  ===============  ===============  ===============
tt      0.451            0.295            0.457
ss      0.554            0.359            0.567
ff      0.396            not computed     0.394
======  ===============  ===============  ===============

The inl row holds at every corner, so the corners catch this switch at ss,
while the rebuild would not catch it at any corner. The stand-in test of
the static bench holds both (tt and the sign-off's ss corner on the every-code
path, and a sample at tt as a listed miss). On the schematic at tt the full
sweep reads INL 0.0326 LSB for ``gouldr_dac8``, the figure of the earlier
full sweep in section 4, and on the extracted block at tt it reads INL
0.1084 and DNL 0.0327 LSB (``signoff sim signoff/dac8.toml static --corner
tt``, 214 s of ngspice on one thread beside other runs), the figures of
the full sweep in section 7.3.

8.3 DNL row and the short unary path
------------------------------------

A project row ``dnl`` holds ``static.dnl_lsb`` to 0.5 LSB at tt, ss and ff
for both variants, and the fault ``unary_2r_short`` must fail it. With the
t8 path's 2R 20 % short, its conductance is 1.25 g against g for every
other path, and the output sees 16.25 g in all. The step into code 128 adds
t8 and drops 15/16 of the ladder, so it is 0.3125 / 16.25 of VREF, which is
4.923 LSB against an endpoint LSB of 1.000 LSB, a DNL of 3.923 LSB at every
corner. The b7 fault stays on the inl row. The following figures come from
the clean-clone CI run at d2ba00d, every code on the extracted block.

======================  ===========  ===========  ===========  ==========
Run                     tt           ss           ff           Limit
======================  ===========  ===========  ===========  ==========
inl (LSB)               0.108        0.113        0.139        0.5
dnl (LSB)               0.033        0.025        0.049        0.5
unary_2r_short, dnl     3.901        3.886        3.912        0.5
b7_nmos_shrink, inl     0.694        0.856        0.630        0.5
======================  ===========  ===========  ===========  ==========

Both sizing faults fail their rows at every corner, and the short unary
path reads within 0.04 LSB of the hand estimate.

8.4 Shorter step bench
----------------------

The step bench of the plan's section 8.2 held six codes for 120 ns each in
one transient of 740 ns at a 100 ps step limit, so most of its time points
were set by the step limit in holds where ``out`` no longer moves (8,316
points and 25,860 Newton iterations at tt on the extracted block, 673 s on
one thread). After the trim selection, which is unchanged, the bench now
runs two transients. Each starts from rest at ``vref`` 0 V with gmin
stepping and holds its first code through the 20 ns ``vref`` ramp. The
following table gives the two runs for ``gouldr_dac8`` (``gouldr_dac6``
takes codes 0, 63, 0 and 31, 32, 31).

==========  ==========================  ======  ==========  ==============================
Transient   Codes (hold in ns)          reltol  Step limit  Figures
==========  ==========================  ======  ==========  ==============================
Settling    0 (40), 255 (72), 0 (72)    1e-4    200 ps      settle_rise_ns, settle_fall_ns
Glitch      127 (50), 128 (72), 127     1e-5    2 ns        glitch_rise_pvs, glitch_fall_pvs
            (72)
==========  ==========================  ======  ==========  ==============================

The definitions of the figures are unchanged. Each level is ``out`` at the
end of its hold, and the settled check requires it to lie within a hundredth
of the band of ``out`` 10 ns earlier. Every hold after an edge must outlast
a disturbance that ends 50 ns after the edge, plus that look-back, which is
what the stand-in tests of a late bump and a late glitch hold. The glitch
holds after the edges were 40 ns when the figures below were run and are
72 ns since the design review (finding 64). Final values are not taken from
dc points, because on the extracted block a dc iteration costs about four
times a transient one and the holds are needed for the late-bump cases
anyway. The settling figure moves by under 0.002 ns between a reltol of 1e-5
and 1e-4, while the glitch areas move by 0.9 and 1.7 %, so only the glitch
run keeps 1e-5. The settling run keeps a short step limit for the tail,
because at 1 ns the figure read up to 0.1 ns early and at 300 ps 0.012 ns
early. The glitch area is integrated exactly on the straight line between
time points, which took its error at a 1 ns limit from 1.09 % to 0.04 %.
Every guard of the bench applies in both runs. The following figures come
from ``signoff sim signoff/dac8.toml step``, with the old deck at 9e9ba31
and the new one at 2d4a14a.

===================  ====================  ====================
Run                  settle_ns old / new   glitch_pvs old / new
===================  ====================  ====================
tt, schematic        15.777 / 15.773       17.440 / 17.432
ss, schematic        17.884 / 17.880       21.023 / 21.026
ff, schematic        14.406 / 14.402       11.837 / 11.836
tt, extracted        18.046 / 18.042       74.293 / 74.317
===================  ====================  ====================

At tt on the extracted block a run takes 272 s on one thread against 673 s,
which misses the 3 minutes that the run was given. Of the 272 s, 36 s is
reading the netlist, 34 s the trim selection, 33 s the two starts from rest,
106 s the settling run and 65 s the glitch run. A start with ``uic`` would
save about 30 s but draws 58 mA from ``vref`` at the start and fails the
at-rest guard, and a 300 ps step limit would save about 20 s but read the
0.51 LSB late-bump case 0.14 ns early.

8.5 DC sweeps at ff
-------------------

ngspice starts each point of a dc sweep from an extrapolation of the two
points before. After a level shifter flips, or after a step of ``vref`` that
the extrapolation does not expect, devices are evaluated beyond the rails,
and once a device holds 3.5 V the 4 V clamp of its drain voltage no longer
applies. At VREF 3.6 V the binary ladder nodes then reach about 1e10 V,
where the stripe current saturates against the 1 TOhm shunt, and the false
root is accepted with ``out`` at 4.73 V. The same sweep runs clean at 3.4 V
and 3.2 V. Three points per code (3.4, 3.6 and 3.4 V) still left the branch
at 11 of 46 codes, and a nested sweep of the three levels restarted every
outer step cold.

Above a VREF of 3.4 V, ``vref`` therefore dips to 3.0 V between whole values
of the code and of the trim selection, as a cosine over 16 sweep points, so
every code and setting changes at 3.0 V and is read at VREF. Eight points a
code left the branch, and 12 and 16 ran clean. At 3.4 V and below the sweep
keeps one point a code. The reads are taken only at whole values at full
VREF, and the run is voided when a sweep stops short or a read is off a
whole value or below VREF. The transient staircase of section 4.4 stays as
the fallback of a dc run that leaves its branch. The static, rout, step and
supply benches at ff now run in dc, and no ff run of them took the
staircase. The following figures compare the two paths at ff on
``gouldr_dac8``.

=========================  ==================  ==================  ==========
Run                        Staircase           Dipped dc           Time
=========================  ==================  ==================  ==========
static, schematic          INL 0.042659 LSB    INL 0.042658 LSB    89 / 42 s
rout, schematic            964.73 to 966.44    964.73 to 966.44    154 / 88 s
static, extracted, 46      INL 0.142066 LSB    INL 0.142180 LSB    394 / 148 s
codes
rout, extracted            975.19 to 978.38    975.54 to 978.27    538 / 428 s
=========================  ==================  ==================  ==========

The schematic rows come from ``signoff sim`` at ff, and the extracted rows
from ``signoff sim`` on the dipped deck and from the staircase deck run by
hand on the same netlist, each on one thread beside other runs. A dipped
run at a reltol of 1e-7 agrees with the dipped path at 1e-5 within 7.1e-9
LSB on the extracted block, while the staircase lies up to 2.8e-4 LSB off
at code 128, which also explains the 0.44 Ohm difference of Rout there.

8.6 Shorter level shifter bench
-------------------------------

The level shifter bench runs 20 ns of transient in place of 50 ns. ``vref``
rises over 2 ns from the gmin-stepped operating point at 0 V, every input
rises at 5 ns and falls at 15 ns, and the step limit (10 ps), the 1 ns
windows and the 10 % rail checks are unchanged. The code is held for 10 ns,
because the delays after the falling edge depend on how far ``out`` and the
trim have settled: a 5 ns hold moved them by up to 10.5 ps at ss on the
schematic, and 8 ns by up to 1.3 ps. The following figures compare the two
benches on ``gouldr_dac8``.

=============================  ==============  ==============  =============
Run                            50 ns bench     20 ns bench     Worst
=============================  ==============  ==============  =============
Schematic, tt                  1.166276 ns     1.166276 ns     gt1 rise
Schematic, ss                  1.418223 ns     1.418242 ns     gt15 fall
Extracted, tt                  1.699733 ns     1.699733 ns     gt1 rise
Extracted, tt, ngspice time    325 s           154 s
=============================  ==============  ==============  =============

The schematic rows come from ``signoff sim signoff/dac8.toml shifter
--schematic`` at each corner, and the extracted rows from ``signoff sim
signoff/dac8.toml shifter --corner tt``, each beside one other run. Every one
of the 44 extracted delays moved by 0.185 ps or less.

8.7 Supply meshes
-----------------

The extracted ``gouldr_dac8`` holds 32,475 resistors, 16,530 of them on
``vss``, 9,409 on ``vref`` and 1,366 on ``vlogic``. Magic writes 173,291
resistors before the sign-off's reduction, and the count that is left
follows the device terminals rather than the drawn pieces: ``vss`` keeps
1,055 terminal nodes (528 of them device bulk terminals) and ``vref`` 720,
each with about 20 resistors. The substrate between the rings is part of the
mesh at every tap contact. The array's p-tap ring contacted at every fourth
stripe only, and the shifter's NMOS rings contacted on their ``vss`` side
only, cut ``vss`` to 14,848 resistors (all 30,793), with DRC, LVS and the
wiring on ``core`` and ``out`` unchanged, but ten warm dc points of the static
deck cost the same before and after (2.1 to 2.2 s a point beside other runs).
That change was not kept, because it thins the substrate ties beside the
logic for no gain in run time.

The cost of an extracted run lies elsewhere. In ngspice's own figures for
the static deck at tt on the extracted block, the subcircuit and parameter
expansion of the netlist took 55 s and parsing 16 s of 211 s of CPU beside
other runs, and 6,004 Newton iterations for 266 sweep points took 103 s of
matrix load, with factor and solve under 1 s. Reading the same deck without the
extracted resistors and capacitors took 25 s of CPU against 33 s with them,
so most of the reading is the kit's device subcircuits, 1,190 of them after
extraction. A
``.nodeset all=0`` costs a search of every node at each node in the iterations
that apply it, but removing it or keeping it on ``out`` alone left the run
time of that deck unchanged (303 to 307 s beside other runs) and its figures
equal to nine digits, so it stays.

8.8 Tests
---------

pytest runs on two pytest-xdist workers, and the tests that read no sign-off
run go ahead of the sign-off in ``make check``, so that a broken generator
fails in minutes. Tests that share one simulation carry one xdist group.
The stand-in decks read the kit's corner section written out in place,
as the sign-off writes its decks, where ngspice's ``.lib`` took about 5 s of
each run to read every section. The tests of the extracted unit read the
sign-off's own unit runs and netlist instead of extracting the unit again.
On this machine beside other runs, the suite took 17 min 23 s and 1,089 s
of CPU on one worker before, and 2 min 44 s and 300 s of CPU on two workers
after, without the tests that read sign-off runs.

8.9 Time ledger
---------------

The following table gives where the time of a clean-clone CI run goes, in
an empty HOME with ``CI=true``, on this 8-core machine. The run before the
change is the one at 9e9ba31, which ran at a lower priority beside four
other jobs (load about 12), and the run after it is the one at d2ba00d,
which ran beside one other job (load about 8). The per-run figures are the
time from a run's deck to its log, on one thread each, so they are close to
CPU seconds when the machine is not oversubscribed and larger when it is.
The glitch holds grew from 40 to 72 ns after d2ba00d (section 8.4), which
adds about 30 time points to each step run.

=====================================  =====================  =====================
Step                                   Before (9e9ba31)       After (d2ba00d)
=====================================  =====================  =====================
Both venvs (wall)                      56 s                   62 s
Sizing and netlists (wall)             61 s                   73 s
Layouts (wall)                         18 s                   20 s
Tests ahead of the sign-off (wall)     none                   288 s, 2 workers
drc, lvs, pex of dac8 (wall)           26, 16, 68 s           30, 18, 85 s
static tt, ss                          128, 129 s (46 codes)  271, 265 s (256)
static ff                              1,143 s (staircase)    758 s (dipped dc)
static, 40 samples                     10,522 s               4,529 s
rout tt, ss, ff                        537, 678, 1,596 s      247, 239, 482 s
step tt, ss, ff                        not finished in 30     325, 310, 350 s
                                       min at tt and ff,
                                       1,793 s at ss
supply tt, ss, ff                      252, 208, 687 s        113, 121, 178 s
shifter tt, ss, ff                     1,125, 1,086, 970 s    197, 194, 191 s
Fault b7_nmos_shrink (build, check)    27 s, 573 s wall       35 s, 895 s wall
Fault unary_2r_short (build, check)    29 s, 570 s wall       38 s, 873 s wall
Fault unary_2r_short_layout            17 s, 18 s wall        22 s, 17 s wall
gouldr_dac6 sign-off (wall)            434 s                  134 s
Schematic step at ss (wall)            116 s                  36 s
Tests after the sign-off (wall)        907 s, 1 worker        11 s, 2 workers
Whole run (wall)                       1 h 33 min 11 s        47 min 07 s
Whole run (user and system)            14,109 s and 206 s     12,081 s and 182 s
=====================================  =====================  =====================

Each fault's check holds the extraction of its copy and its static runs at
the three corners, which took 214, 206 and 599 s for b7_nmos_shrink and 199,
211 and 583 s for unary_2r_short after the change (46 codes and the ff
staircase before it: 114, 109 and 384 s, and 106, 108 and 382 s). The
gouldr_dac6 runs are on the schematic, where the 40 samples take 507 s in
all.

The plan's section 10 assumed 90 ms for a dc point on the extracted block.
The static run at tt takes 6,004 Newton iterations for 266 points (22.6 a
point) and 103 s of matrix load among 211 s of CPU beside other runs, so a
point costs about 0.5 s and an iteration about 17 ms of load, and each run
spends 25 to 35 s reading and expanding the netlist before its first point.

After the change the run needs about 204 minutes of CPU, so on 2 cores it
would take about 102 minutes against the 60-minute limit. Of the
run-seconds of both sign-offs and the faults, the 40 extracted samples take
about 39 %, the static runs at the corners and in the two sizing faults
another 28 %, and every extracted run pays its 25 to 35 s of reading. The next cuts are fewer points in each sample sweep (its
ten ramp points among 56), fewer dip points at ff (12 held on the
schematic, where 16 are used), and fewer device instances in the extracted
netlist, which sets the reading time.
