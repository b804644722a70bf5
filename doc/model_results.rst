Model results
=============

The Python model in model/ predicts the channel from block runs at one corner. The command bench
``model`` simulates the string, the switch array and the buffer alone, fits the parameters of the
equations in model/nikgam_model.py, writes them to model_parameters.json in its run folder and
compares the settled code-32 level with the transistor channel. Two make targets take those
parameters further than CI can, and their results are recorded here. Every figure in this
document comes from the model unless its table says transistors. The transistor runs simulate
the extracted string, and every other block from its schematic.

Runs
----

Both targets were run once on commit 2b00cd1, on two cores, while a clean-clone CI run of the
same commit took the other cores, so their wall times read long. The draws use the numpy seed 2212
(``model.studies.SEED``), and the 30 mismatch samples of each block bench are signoff's fixed
seeds 1 to 30.

.. list-table::
   :header-rows: 1
   :widths: 18 58 12 12

   * - Target
     - Runs
     - Wall time
     - CPU time
   * - make model-levels
     - ``signoff sim signoff/nikgam.toml model --corner tt,ss_cold,ff_hot --samples 0 -j 2``,
       then ``python3 -m model.studies levels`` on the three model_parameters.json files
     - 5 min 52 s
     - 7 min 49 s
   * - make model-mismatch
     - ``signoff sim signoff/nikgam.toml`` with the bench ``model`` at tt, ``taps`` at tt with
       ``--samples 30`` and ``offset`` at tt with ``--samples 30`` at 13 inputs, then
       ``python3 -m model.studies mismatch``
     - 7 min 24 s
     - 11 min 21 s

Each target prints its figures and writes them to build/model/levels.txt or
build/model/mismatch.txt. The levels target also keeps the 64 levels and the 4,032 settling times
of each corner in build/model/levels_CORNER.txt and build/model/settling_CORNER.txt. Either
target exits non-zero when a level or a settling time misses the specification's limit, or when
a block run or a parameter file is missing or unreadable.

Levels and settling
-------------------

The output level of code k is the tap from the string's tap ratios and pin voltages, plus E(V),
the unity-gain error of the buffer at that tap. The error is taken from the law referred to the
model's own VLOW and VHIGH pin voltages.

Every ordered pair of distinct codes is one transition, 4,032 in all, and all of them run
together through ``model.step_response``. Each starts at the settled output level of its first
code. The sel node moves to the new tap with the time constant of the new code, and the buffer
slews at its measured rates and then settles with the gain-bandwidth and second pole of its loop
at the new level, interpolated between the five buffer inputs of the bench. The settling time
runs from the code edge to the last instant that OUT is more than 2 mV from its final level. The
run is 10 us long in 2 ns steps, and a transition still outside the band at its end fails the
target. Halving the step moved no settling time by more than 3 ns and the slowest of each corner
by at most 0.18 % (ff_hot), so the 2 ns step is kept.

.. list-table:: Model, make model-levels on commit 2b00cd1
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Worst level error (code)
     - +1.889 mV (2)
     - +1.880 mV (2)
     - +1.913 mV (2)
   * - Smallest step (upper code)
     - 1.499 mV (2)
     - 1.499 mV (4)
     - 1.499 mV (1)
   * - Slowest transition
     - 63 to 0, 1.820 us
     - 63 to 0, 3.028 us
     - 0 to 63, 1.120 us
   * - Code 0 to 63
     - 1.700 us
     - 2.792 us
     - 1.120 us
   * - Code 63 to 0
     - 1.820 us
     - 3.028 us
     - 1.070 us
   * - Median of the 4,032 transitions
     - 0.856 us
     - 1.193 us
     - 0.618 us
   * - Transitions over 5 us
     - 0
     - 0
     - 0
   * - code32_err_mv of the model bench
     - 0.0018 mV
     - 0.0052 mV
     - 0.0011 mV
   * - Buffer gbw at 1.5 V, phase margin
     - 1.597 MHz, 85.5 deg
     - 1.191 MHz, 86.8 deg
     - 2.724 MHz, 80.3 deg
   * - Slew rate, rise and fall
     - 1.722, 1.740 V/us
     - 0.984, 0.972 V/us
     - 2.774, 3.356 V/us
   * - Largest sel time constant
     - 136.0 ns
     - 148.6 ns
     - 119.5 ns

The specification holds every level within 15 mV of the law, and a step from code 0 to 63 and
back within 2 mV after 5 us into 30 pF. The model meets both at every corner. Its worst level
error is 1.913 mV (ff_hot, code 2), 13 % of the limit. The slowest of all 4,032 transitions is
the full-scale fall at ss_cold, 3.028 us, which leaves 1.97 us. At ff_hot the transitions from
codes 1, 2 and 3 to 63 take as long as the one from code 0, and the table names the first. No
step of any code change comes close to the limit, which the specification sets for the
full-scale steps alone.

Against the transistors
~~~~~~~~~~~~~~~~~~~~~~~

The transistor figures come from the clean-clone CI run of commit 2b00cd1, the same circuit,
whose levels and settle benches print each corner on its own.

.. list-table::
   :header-rows: 1
   :widths: 34 14 18 34

   * - Figure
     - Corner
     - Model
     - Transistors, CI run of 2b00cd1
   * - Worst level error
     - tt
     - 1.889 mV
     - 1.887 mV (levels_tt)
   * - Worst level error
     - ss_cold
     - 1.880 mV
     - 1.878 mV
   * - Worst level error
     - ff_hot
     - 1.913 mV
     - 1.912 mV (levels, worst corner)
   * - Smallest step
     - every corner
     - 1.499 mV
     - 1.498 mV (monotonic)
   * - Code 0 to 63
     - tt
     - 1.700 us
     - 1.890 us
   * - Code 63 to 0
     - tt
     - 1.820 us
     - 1.948 us
   * - Code 0 to 63
     - ss_cold
     - 2.792 us
     - 3.030 us (settle_rise)
   * - Code 63 to 0
     - ss_cold
     - 3.028 us
     - 3.168 us (settle_fall)
   * - Code 0 to 63
     - ff_hot
     - 1.120 us
     - 1.187 us
   * - Code 63 to 0
     - ff_hot
     - 1.070 us
     - 1.161 us

The model's worst level error is within 0.01 mV of the transistors at every corner, at the same
code. Its settling times are faster than the transistors' at every corner, by 4 to 8 % on the
fall and 6 to 10 % on the rise. The slew rates are now the median slopes between 20 % and 80 %
of the buffer's step, and the fall rate at ss_cold (0.972 V/us) agrees with the steady slope of
the channel's fall. The model leaves out the upward kick at the start of the fall (fall_kick_mv
in the same settle runs: 16.8 mV at tt, 9.7 mV at ss_cold and 26.9 mV at ff_hot), which is the
channel charge of the buffer's pmos input pair, and the dip of up to 19 mV at the end of the
rise. The rise has a slower part below the tail handover (about 0.79 V/us at ss_cold against
1.0 V/us above it), and the median takes the longer, faster part. The model therefore finds the
slowest corner and its slowest full-scale step, the fall at ss_cold, but its settling times are
no bound for the transistors.

Every level
~~~~~~~~~~~

The error of each code at each corner, from the same run. The law is referred to the pins of
each corner, which differ from those of tt by at most 0.13 mV.

====  =========  =========  =========  =========  =========
Code  Law at tt  OUT at tt  Error tt   Error      Error
      (V)        (V)        (mV)       ss_cold    ff_hot
                                       (mV)       (mV)
====  =========  =========  =========  =========  =========
0     0.30100    0.30111    0.103      0.094      0.128
1     0.30127    0.30260    1.338      1.329      1.363
2     0.30221    0.30410    1.889      1.880      1.913
3     0.30396    0.30560    1.642      1.633      1.666
4     0.30657    0.30710    0.529      0.520      0.553
5     0.31010    0.31010    -0.004     -0.013     0.020
6     0.31459    0.31459    0.002      -0.007     0.026
7     0.32008    0.32059    0.510      0.501      0.534
8     0.32659    0.32658    -0.009     -0.018     0.015
9     0.33416    0.33408    -0.085     -0.095     -0.061
10    0.34281    0.34307    0.257      0.248      0.281
11    0.35257    0.35206    -0.505     -0.514     -0.481
12    0.36345    0.36405    0.606      0.597      0.630
13    0.37547    0.37604    0.572      0.563      0.596
14    0.38866    0.38803    -0.625     -0.634     -0.601
15    0.40303    0.40302    -0.005     -0.014     0.018
16    0.41859    0.41801    -0.582     -0.591     -0.559
17    0.43537    0.43599    0.626      0.617      0.649
18    0.45337    0.45398    0.606      0.597      0.629
19    0.47262    0.47346    0.844      0.835      0.867
20    0.49312    0.49295    -0.173     -0.182     -0.151
21    0.51489    0.51543    0.539      0.530      0.561
22    0.53794    0.53791    -0.029     -0.038     -0.007
23    0.56228    0.56189    -0.391     -0.400     -0.369
24    0.58792    0.58737    -0.558     -0.566     -0.537
25    0.61488    0.61434    -0.541     -0.549     -0.521
26    0.64317    0.64282    -0.352     -0.360     -0.332
27    0.67279    0.67279    0.000      -0.007     0.020
28    0.70376    0.70427    0.504      0.497      0.524
29    0.73609    0.73574    -0.348     -0.355     -0.328
30    0.76978    0.77021    0.432      0.424      0.452
31    0.80484    0.80468    -0.164     -0.171     -0.143
32    0.84129    0.84065    -0.644     -0.652     -0.623
33    0.87914    0.87962    0.480      0.472      0.500
34    0.91838    0.91858    0.201      0.194      0.223
35    0.95904    0.95905    0.011      0.004      0.033
36    1.00111    1.00101    -0.100     -0.108     -0.077
37    1.04461    1.04447    -0.142     -0.150     -0.116
38    1.08954    1.08942    -0.121     -0.131     -0.092
39    1.13592    1.13587    -0.044     -0.055     -0.013
40    1.18374    1.18382    0.083      0.072      0.115
41    1.23302    1.23327    0.254      0.244      0.284
42    1.28376    1.28422    0.463      0.454      0.490
43    1.33598    1.33668    0.701      0.695      0.726
44    1.38967    1.38913    -0.536     -0.542     -0.514
45    1.44485    1.44459    -0.259     -0.265     -0.240
46    1.50151    1.50154    0.025      0.019      0.044
47    1.55968    1.55999    0.311      0.304      0.330
48    1.61935    1.61994    0.591      0.584      0.611
49    1.68053    1.67989    -0.640     -0.647     -0.618
50    1.74323    1.74284    -0.391     -0.398     -0.367
51    1.80745    1.80728    -0.165     -0.172     -0.141
52    1.87320    1.87323    0.030      0.023      0.054
53    1.94048    1.94067    0.189      0.182      0.213
54    2.00931    2.00961    0.306      0.299      0.330
55    2.07968    2.08006    0.375      0.368      0.399
56    2.15160    2.15199    0.391      0.384      0.415
57    2.22509    2.22543    0.347      0.340      0.371
58    2.30013    2.30037    0.239      0.232      0.263
59    2.37675    2.37681    0.060      0.053      0.085
60    2.45493    2.45474    -0.194     -0.201     -0.169
61    2.53470    2.53417    -0.528     -0.535     -0.504
62    2.61606    2.61661    0.550      0.543      0.575
63    2.69900    2.69904    0.038      0.031      0.063
====  =========  =========  =========  =========  =========

The worst errors are at codes 1 to 4, where the string follows its toe of one smallest segment
a step instead of the law. Above code 4 every error stays within 0.87 mV.

Mismatch
--------

The draws combine two block runs at tt, each of 30 fixed-seed mismatch samples. The string alone
(bench ``taps``) gives each of the 63 segments a relative sigma, from its share of the span
between the pins. The sigmas run from 0.165 % to 1.02 %. Each draw scales every segment by
(1 + sigma z) with its own normal z (``model.segment_ratios``).

The buffer alone (bench ``offset``, with its bias) gives the offset at 13 inputs from 0.3 to
2.7 V. Each draw weighs the 30 samples' deviations from their mean by 30 normal numbers and
divides by the square root of 29, so the drawn offset curves have the covariance of the samples,
including the change between 0.9 and 1.3 V where the input pairs hand over. A drawn curve is
interpolated linearly at each tap and added to the nominal E(V) of the model bench. The mean offset of the
samples (-0.04 to 0.01 mV) is left out, because the nominal E(V) already holds the offset of the
buffer without mismatch (0.04 to 0.10 mV at tt), and the means lie within one standard error of 30
samples (0.13 to 0.24 mV) of it.

.. list-table:: Buffer offset of 30 samples, make model-mismatch on commit 2b00cd1 (schematic buffer and bias)
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Input
     - Sigma
     - Mean
     - Input
     - Sigma, mean
   * - 0.3 V
     - 1.29 mV
     - -0.036 mV
     - 1.7 V
     - 0.727, +0.010 mV
   * - 0.5 V
     - 1.29 mV
     - -0.036 mV
     - 1.9 V
     - 0.723, +0.011 mV
   * - 0.7 V
     - 1.27 mV
     - -0.035 mV
     - 2.1 V
     - 0.720, +0.011 mV
   * - 0.9 V
     - 1.23 mV
     - -0.034 mV
     - 2.3 V
     - 0.717, +0.011 mV
   * - 1.1 V
     - 1.02 mV
     - -0.026 mV
     - 2.5 V
     - 0.714, +0.012 mV
   * - 1.3 V
     - 0.736 mV
     - -0.008 mV
     - 2.7 V
     - 0.712, +0.012 mV
   * - 1.5 V
     - 0.718 mV
     - +0.007 mV
     -
     -

100,000 draws were made. The worst level error is the largest abs(OUT - law) over the 64 codes
of one draw, and the smallest step the least rise between adjacent codes. The rows "of 30 draws"
split the draws into 3,333 groups of 30, the size of a mismatch run in CI, and take the worst of
each group.

.. list-table:: Model, make model-mismatch on commit 2b00cd1, tt, 100,000 draws (mV)
   :header-rows: 1
   :widths: 24 8 8 8 8 8 8 8 8 8 8

   * - Figure
     - Mean
     - Sigma
     - Least
     - 0.1 %
     - 1 %
     - 10 %
     - 50 %
     - 90 %
     - 99 %
     - Greatest
   * - Worst level error
     - 2.505
     - 0.817
     - 1.071
     - 1.212
     - 1.317
     - 1.590
     - 2.345
     - 3.651
     - 4.906
     - 7.198
   * - Worst level error of 30 draws
     - 4.563
     - 0.611
     - 3.088
     - 3.129
     - 3.439
     - 3.839
     - 4.499
     - 5.352
     - 6.305
     - 7.198
   * - Smallest step
     - 1.492
     - 0.0049
     - 1.463
     - 1.473
     - 1.479
     - 1.485
     - 1.492
     - 1.498
     - 1.502
     - 1.513
   * - Smallest step of 30 draws
     - 1.481
     - 0.0033
     - 1.463
     - 1.466
     - 1.471
     - 1.476
     - 1.481
     - 1.484
     - 1.486
     - 1.489

The 99.9th percentile of the worst level error is 5.881 mV. No draw comes within 7 mV of the
15 mV limit, and no step falls below 1.46 mV, so every draw is monotonic.

Against the transistors
~~~~~~~~~~~~~~~~~~~~~~~

The clean-clone CI run of commit 2b00cd1 gives 4.489 mV as the worst level error of the channel's
30 mismatch samples (levels_mismatch, sample 11) and 1.479 mV as their smallest step
(monotonic_mismatch). The worst level errors of the 30 samples spread from 1.282 to 4.489 mV,
with a mean of 2.418 mV and a sigma of 0.745 mV.

Both agree with the model. The channel's 4.489 mV lies at the model's median of the worst of 30
draws (4.499 mV), its 1.479 mV between the 10th and 50th percentiles of the least of 30 draws,
and the mean and sigma of the worst error of one sample (2.418 and 0.745 mV) lie close to the
model's (2.505 and 0.817 mV). The spread comes almost all from the buffer offset, so the model's
tail follows the offset sigma of the 30 samples it was given. The buffer's added devices (XMrh,
XMvh, XCh, XCo) changed the order of signoff's mismatch draws, so these samples are another set
than the one behind the last study, whose offset sigma at low inputs (1.44 mV) lay at the high
end and made that study pessimistic. This set gives 1.29 mV at 0.3 V. A sigma from 30 samples is
known only to about 13 %.

Limits of the model
-------------------

The model carries no charge injection or decoding glitch at a code change, so it does not
reproduce the upward kick at the start of the transistor fall, which the buffer's input pair
makes, nor the dip at the end of the rise, and its slew rate is one rate for each edge. Its mismatch draws hold the string segments
independent of each other, draw the offset from a sample covariance of rank at most 29, and
place the offset by the nominal tap voltages. The mismatch study runs at tt alone, where the
block benches take their samples.
