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
