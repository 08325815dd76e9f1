Yield study and comparisons
===========================

The yield study runs the benches of the specification rows on many Monte Carlo samples of
each extracted cell at every corner, and shows the yield of contention and switching
threshold by margin. The comparisons set amvel_lsconv_1 and amvel_lsgate_1 beside the
kit's sg13g2_LevelUp and beside the reference paper on the gated level translator (section
V Results). ``make study`` runs both, writes its tables and plots to build/study and copies
the tables below into doc/study. It is not part of CI. CI runs the study's code through its
unit tests in tests/study, which take about 35 processor-seconds and run two real samples of
amvel_lsconv_1 at typ and at skew_sf.

Samples
-------

Each sample is one seed at one corner, and runs three benches of the specification rows on
the extracted netlist, with the kit's models drawn by that seed:

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - Row
     - Bound
   * - flip
     - vdd_min_v, the contention figure (VDDH at 3.6 V)
     - flip
     - at most 0.95 V
   * - threshold
     - rise_frac, on the 2 us ramp
     - rise_threshold
     - at most 0.80 of VDD
   * - threshold
     - fall_frac, on the 2 us ramp
     - fall_threshold
     - at least 0.20 of VDD
   * - speed
     - tp_max_ps, the slower data delay (10 fF, 100 ps slew)
     - speed
     - at most 1500 ps, reported only

The kit has mismatch sections at every process corner (mos_CORNER_mismatch) and global
statistics only about typical (mos_tt_stat). The other four corners therefore draw mismatch
alone, and typ draws global and mismatch variation together. The kit ships no section that
does both, so the study builds one in the run folder from the kit's mos_tt_stat section,
with its device models taken from the mismatch files in place of the plain ones. The runs of
amvel_lsmux2_1 cover both data paths, because its benches hold one cell for each path and
read the later of the two.

The decks are the benches themselves, with the corner, the seed (``.option seed``) and the
extracted netlist put in front as signoff puts them. One change is made. The flip
bisection stops at 0.25 mV instead of the bench's 2 mV, because at 2 mV the few-millivolt
spread of a cell falls on a handful of values, and those ties alone fail the normality test.
Each run has its own folder and one ngspice thread, seeds run from 1 to the sample count,
and make shares the runs over the cores (``study/study.mk``).

A sample whose run fails, or whose figure is missing or garbled, counts as failing every row
and is listed. ``make study`` then ends with an error once the tables are written. In a first
run at commit a6dc8d5, 40 of the first 2663 samples of amvel_lsconv_1 and amvel_lsgate_1
failed. Those read stopped on a time step too small, in the flip bench at a trial supply near
the flip voltage and in the threshold bench as the latch flipped, at X or at the floating PA
node of the gated core. In one flip run read, the bench had carried the verdict of the trial
before into the stopped trial and gone on to print a figure 0.3 mV low. Both benches now run
a stopped transient once more with a finer ceiling (100 ps for a flip trial, 0.2 ns for the
ramps) and give no figure when it stops again, and the threshold bench integrates with Gear.
In the run below, on the mended benches, every one of those seeds gave its figures and no
sample failed.

Stated yield
------------

The statement below was fixed in study/yieldstats.py (the yield, the confidence and the
normality level) at commit 475cfb0 and in study/study.mk (the sample count) at 6c3397e, before
the first full run, at 4046a8a, whose tables the run below repeats. This text was written while
that run went on, before its results were read, and committed after it. For each cell at each corner
the yield is 99.87 % of samples meeting the flip row and both threshold rows at once (3 sigma,
one-sided). It is shown when, for each of the three figures:

* the margin from the sample mean to the bound is at least k sample standard deviations,
  where k is the one-sided normal tolerance factor that bounds 1 - 0.13 %/3 of the
  population at 95 % confidence for the sample count. 0.13 % shared by three rows is
  3.331 standard deviations each, and for 300 samples k is 3.592;
* the Shapiro-Wilk test does not reject normality at the 1 % level;
* no sample failed to run.

The count of failing samples and its one-sided 95 % Clopper-Pearson bound are reported as
evidence of no surprise in the tail. They cannot prove 99.87 %, because a bound that low
needs 2,303 clean samples a cell and corner. The slower delay is reported with its spread and
is not part of the yield, because its row is a nominal one.

The study runs 300 samples a cell and corner, 4,500 in all.

Results
-------

The tables below come from ``make study`` in the work tree at commit 0c42171, after
amvel_lsconv_1 gained its second inverter (40f5055). It ran every sample, the report, the
second opinion and the comparisons in 181 minutes on the 8 cores and 21.7 core-hours of
processor time (21.35 of them in ngspice), for 36 minutes beside a clean-clone CI run, on a
machine whose ngspice runs took about 2.8 times the processor time of the earlier runs. The
rows of amvel_lsgate_1 and amvel_lsmux2_1, whose netlists did not change, repeat to every digit
those of ``make study`` in a clean clone of ace61a3 (59.4 minutes and 7.80 core-hours) and of
the first full run at 4046a8a.

The yield is shown for every cell at every corner, and no sample failed a row. The least
margin is the rising threshold of amvel_lsmux2_1 at skew_sf, 4.95 standard deviations against
the 3.59 needed. Its specification row takes seeds 1 to 30, whose mean plus 3 sigma is 0.7951
of VDD in the study as in signoff's run, 0.0049 under the row. Those 30 give a standard
deviation of 0.0036 and the 300 give 0.0031. Typ, with global variation, has the next least
margins (6.6 to 16.1 standard deviations) and a spread three to eight times that of the
mismatch-only corners. The thresholds of amvel_lsconv_1 are its inverters', with margins of
15.1 standard deviations at typ and 38.3 or more elsewhere. The
least Shapiro-Wilk p is 0.021, for the same cell and corner. The slower delay of
amvel_lsmux2_1 at slow, whose nominal row it meets with 119 ps to spare, reaches 1422.0 ps in
the 300 samples (mean 1383.5 ps, standard deviation 14.0 ps).

.. include:: study/yield.rst

Second opinion
--------------

At one sample, skew_sf with seed 1, ``signoff sim`` ran the flip, threshold and speed benches
of each cell, and its figures are set beside the study's record of the same seed. The
thresholds and the delay must agree to signoff's printed digits. The flip figures differ by
design, since the study bisects eight times finer, so the study's figure must lie above
signoff's last failing trial and less than 0.25 mV above signoff's figure.

.. include:: study/second_opinion.rst

Comparisons
-----------

The gated cell is faster than the conventional one on both edges over the whole grid, by
9.8 % to 13.2 % rising and 9.1 % to 12.8 % falling, because the conventional cell's second
inverter delays XMN1. Its worst delay is 0.843 to 0.959 of the conventional cell's at the five
corners, where the plan's schematic study had expected about 20 % and the paper reports over
10 % at every corner. The gated cell takes 0.6 % to 5.6 % more energy a cycle and 30 % to 40 %
less static power, because the conventional cell's second inverter leaks from VDD (97 pA
against 31 pA with A low at typ, before the inverter was added). Gated, it saves 96 % to 98 %
of the conventional cell's energy while A switches and 33 % to 41 % of its static power while
A is static, where the paper reports 60 % to 95 % and 25 % to 40 %. The kit's sg13g2_LevelUp
is the slowest of the three at its worst corner (1479.9 ps rising at skew_sf, against the
1500 ps row) and draws the most charge from VDDH at every corner.
All figures are from ``make study`` at 0c42171.

.. include:: study/comparisons.rst
