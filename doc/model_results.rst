Model results
=============

The Python model in model/ predicts the channel from block runs at one corner. The command bench
``model`` simulates the string, the switch array and the buffer alone, fits the parameters of the
equations in model/nikgam_model.py, writes them to model_parameters.json in its run folder and
compares the settled code-32 level with the transistor channel. Two make targets take those
parameters further than CI can, and their results are recorded here. Every figure in this
document comes from the model unless its table says transistors. The block runs and the
transistor runs simulate the extracted string and switch array, the class-AB buffer, the bias
and the interface from their schematics.

Runs
----

``make model-levels`` and ``make model-mismatch`` ran on commit 94c50cb. Other simulations shared
the machine, and neither target was timed. The draws use the numpy seed 2212
(``model.studies.SEED``), and the 30 mismatch samples of each block bench are signoff's fixed
seeds 1 to 30.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Target
     - Runs
   * - make model-levels
     - ``signoff sim signoff/nikgam.toml model --corner tt,ss_cold,ff_hot --samples 0 -j 2``,
       then ``python3 -m model.studies levels`` on the three model_parameters.json files
   * - make model-mismatch
     - ``signoff sim signoff/nikgam.toml`` with the bench ``model`` at tt, ``taps`` at tt with
       ``--samples 30`` and ``offset`` at tt with ``--samples 30`` at 13 inputs, then
       ``python3 -m model.studies mismatch``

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
target. Halving the step moved no settling time by more than 2 ns and the slowest of each corner
by at most 0.043 % (tt), so the 2 ns step is kept.

.. list-table:: Model, make model-levels on commit 94c50cb
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Worst level error (code)
     - +1.735 mV (2)
     - +1.750 mV (2)
     - +1.661 mV (2)
   * - Smallest step (upper code)
     - 1.499 mV (4)
     - 1.499 mV (4)
     - 1.499 mV (2)
   * - Slowest transition
     - 63 to 0, 2.356 us
     - 63 to 0, 3.848 us
     - 63 to 0, 1.388 us
   * - Code 0 to 63
     - 2.116 us
     - 3.408 us
     - 1.312 us
   * - Code 63 to 0
     - 2.356 us
     - 3.848 us
     - 1.388 us
   * - Median of the 4,032 transitions
     - 0.982 us
     - 1.447 us
     - 0.694 us
   * - Transitions over 5 us
     - 0
     - 0
     - 0
   * - code32_err_mv of the model bench
     - 0.0092 mV
     - 0.0164 mV
     - 0.0087 mV
   * - Buffer gbw at 1.5 V, phase margin
     - 1.237 MHz, 81.0 deg
     - 0.992 MHz, 87.7 deg
     - 1.931 MHz, 73.3 deg
   * - Slew rate, rise and fall
     - 1.366, 1.284 V/us
     - 0.807, 0.752 V/us
     - 2.361, 2.346 V/us
   * - Largest sel time constant
     - 137.9 ns
     - 151.0 ns
     - 122.5 ns

The specification holds every level within 15 mV of the law, and a step from code 0 to 63 and
back within 2 mV after 5 us into 30 pF. The model meets both at every corner. Its worst level
error is 1.750 mV (ss_cold, code 2), 12 % of the limit. The slowest of all 4,032 transitions is
the full-scale fall at ss_cold, 3.848 us, which leaves 1.15 us. No step of any code change comes
close to the limit, which the specification sets for the full-scale steps alone.

Against the transistors
~~~~~~~~~~~~~~~~~~~~~~~

The transistor figures come from the clean-clone .ci/run of commit 94c50cb, the same circuit,
whose levels and settle benches print each corner on its own.

.. list-table::
   :header-rows: 1
   :widths: 34 14 18 34

   * - Figure
     - Corner
     - Model
     - Transistors, run of 94c50cb
   * - Worst level error
     - tt
     - 1.735 mV
     - 1.739 mV (levels_tt)
   * - Worst level error
     - ss_cold
     - 1.750 mV
     - 1.757 mV (levels, worst corner)
   * - Worst level error
     - ff_hot
     - 1.661 mV
     - 1.662 mV
   * - Smallest step
     - every corner
     - 1.499 mV
     - 1.498 mV (monotonic)
   * - Code 0 to 63
     - tt
     - 2.116 us
     - 2.382 us
   * - Code 63 to 0
     - tt
     - 2.356 us
     - 2.542 us
   * - Code 0 to 63
     - ss_cold
     - 3.408 us
     - 3.742 us (settle_rise)
   * - Code 63 to 0
     - ss_cold
     - 3.848 us
     - 4.082 us (settle_fall)
   * - Code 0 to 63
     - ff_hot
     - 1.312 us
     - 1.499 us
   * - Code 63 to 0
     - ff_hot
     - 1.388 us
     - 1.577 us

The model's worst level error is within 0.01 mV of the transistors at every corner, at the same
code. Its settling times are faster than the transistors' at every corner, by 6 to 12 % on the
fall and 9 to 13 % on the rise. The slew rates are the median slopes between 20 % and 80 % of the
buffer's step. The model leaves out the jump of OUT at the start of the rise and the upward kick
at the start of the fall (fall_kick_mv in the same settle runs: 5.3 mV at tt, 4.6 mV at ss_cold
and 8.7 mV at ff_hot), both the channel charge of the buffer's pmos input pair. The model
therefore finds the slowest corner and its slowest full-scale step, the fall at ss_cold, but its
settling times are no bound for the transistors.

Every level
~~~~~~~~~~~

The error of each code at each corner, from the model-levels run. The law is referred to the
pins of each corner, which differ from those of tt by at most 0.13 mV.

====  =========  =========  =========  =========  =========
Code  Law at tt  OUT at tt  Error tt   Error      Error
      (V)        (V)        (mV)       ss_cold    ff_hot
                                       (mV)       (mV)
====  =========  =========  =========  =========  =========
0     0.30100    0.30095    -0.051     -0.035     -0.124
1     0.30127    0.30245    +1.184     +1.200     +1.110
2     0.30221    0.30395    +1.735     +1.750     +1.661
3     0.30396    0.30545    +1.488     +1.503     +1.414
4     0.30657    0.30695    +0.375     +0.390     +0.301
5     0.31010    0.30994    -0.158     -0.143     -0.232
6     0.31459    0.31444    -0.152     -0.137     -0.226
7     0.32008    0.32044    +0.356     +0.371     +0.282
8     0.32659    0.32643    -0.163     -0.148     -0.237
9     0.33416    0.33392    -0.239     -0.224     -0.313
10    0.34281    0.34292    +0.103     +0.118     +0.029
11    0.35257    0.35191    -0.659     -0.643     -0.733
12    0.36345    0.36390    +0.452     +0.468     +0.378
13    0.37547    0.37589    +0.419     +0.434     +0.345
14    0.38866    0.38788    -0.778     -0.763     -0.852
15    0.40303    0.40287    -0.158     -0.143     -0.232
16    0.41859    0.41785    -0.735     -0.720     -0.809
17    0.43537    0.43584    +0.473     +0.488     +0.399
18    0.45337    0.45382    +0.453     +0.468     +0.380
19    0.47262    0.47331    +0.691     +0.706     +0.618
20    0.49312    0.49279    -0.326     -0.311     -0.399
21    0.51489    0.51527    +0.386     +0.401     +0.313
22    0.53794    0.53775    -0.181     -0.167     -0.254
23    0.56228    0.56173    -0.543     -0.528     -0.615
24    0.58792    0.58721    -0.710     -0.695     -0.781
25    0.61488    0.61419    -0.692     -0.678     -0.764
26    0.64317    0.64267    -0.502     -0.488     -0.573
27    0.67279    0.67264    -0.149     -0.136     -0.220
28    0.70376    0.70412    +0.356     +0.369     +0.285
29    0.73609    0.73559    -0.495     -0.482     -0.566
30    0.76978    0.77006    +0.285     +0.299     +0.214
31    0.80484    0.80454    -0.310     -0.296     -0.381
32    0.84129    0.84050    -0.790     -0.776     -0.861
33    0.87914    0.87947    +0.335     +0.349     +0.264
34    0.91838    0.91844    +0.058     +0.072     -0.012
35    0.95904    0.95891    -0.129     -0.116     -0.200
36    1.00111    1.00087    -0.235     -0.223     -0.305
37    1.04461    1.04434    -0.267     -0.256     -0.336
38    1.08954    1.08931    -0.233     -0.223     -0.300
39    1.13592    1.13577    -0.141     -0.132     -0.204
40    1.18374    1.18374    -0.000     +0.008     -0.057
41    1.23302    1.23320    +0.182     +0.189     +0.131
42    1.28376    1.28416    +0.399     +0.404     +0.354
43    1.33598    1.33662    +0.643     +0.645     +0.603
44    1.38967    1.38908    -0.593     -0.591     -0.628
45    1.44485    1.44453    -0.315     -0.314     -0.346
46    1.50151    1.50148    -0.031     -0.030     -0.060
47    1.55968    1.55993    +0.254     +0.255     +0.227
48    1.61935    1.61988    +0.534     +0.535     +0.507
49    1.68053    1.67983    -0.697     -0.696     -0.724
50    1.74323    1.74278    -0.447     -0.446     -0.474
51    1.80745    1.80723    -0.221     -0.220     -0.249
52    1.87320    1.87317    -0.026     -0.025     -0.053
53    1.94048    1.94062    +0.133     +0.134     +0.106
54    2.00931    2.00956    +0.250     +0.251     +0.223
55    2.07968    2.08000    +0.320     +0.321     +0.292
56    2.15160    2.15194    +0.335     +0.336     +0.307
57    2.22509    2.22538    +0.291     +0.293     +0.264
58    2.30013    2.30031    +0.183     +0.185     +0.156
59    2.37675    2.37675    +0.005     +0.006     -0.023
60    2.45493    2.45469    -0.249     -0.247     -0.276
61    2.53470    2.53412    -0.583     -0.582     -0.611
62    2.61606    2.61655    +0.495     +0.496     +0.467
63    2.69900    2.69898    -0.017     -0.015     -0.045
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
including the change between 0.9 and 1.5 V where the input pairs hand over. A drawn curve is
interpolated linearly at each tap and added to the nominal E(V) of the model bench. The mean
offset of the samples (-0.105 to +0.237 mV) is left out, because the nominal E(V) already holds
the offset of the buffer without mismatch (-0.051 to -0.017 mV at tt), and the means lie within
one standard error of 30 samples (0.29 to 0.33 mV) of it.

.. list-table:: Buffer offset of 30 samples, make model-mismatch on commit 94c50cb (schematic buffer and bias)
   :header-rows: 1
   :widths: 34 33 33

   * - Input
     - Sigma
     - Mean
   * - 0.3 V
     - 1.82 mV
     - +0.237 mV
   * - 0.5 V
     - 1.82 mV
     - +0.237 mV
   * - 0.7 V
     - 1.79 mV
     - +0.235 mV
   * - 0.9 V
     - 1.76 mV
     - +0.230 mV
   * - 1.1 V
     - 1.50 mV
     - +0.143 mV
   * - 1.3 V
     - 1.37 mV
     - -0.011 mV
   * - 1.5 V
     - 1.64 mV
     - -0.098 mV
   * - 1.7 V
     - 1.67 mV
     - -0.105 mV
   * - 1.9 V
     - 1.66 mV
     - -0.103 mV
   * - 2.1 V
     - 1.64 mV
     - -0.101 mV
   * - 2.3 V
     - 1.63 mV
     - -0.100 mV
   * - 2.5 V
     - 1.62 mV
     - -0.098 mV
   * - 2.7 V
     - 1.61 mV
     - -0.097 mV

100,000 draws were made. The worst level error is the largest abs(OUT - law) over the 64 codes
of one draw, and the smallest step the least rise between adjacent codes. The rows "of 30 draws"
split the draws into 3,333 groups of 30, the size of a mismatch run in CI, and take the worst of
each group.

.. list-table:: Model, make model-mismatch on commit 94c50cb, tt, 100,000 draws (mV)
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
     - 3.019
     - 1.096
     - 1.055
     - 1.238
     - 1.381
     - 1.768
     - 2.825
     - 4.546
     - 6.186
     - 9.222
   * - Worst level error of 30 draws
     - 5.754
     - 0.8061
     - 3.74
     - 3.951
     - 4.223
     - 4.819
     - 5.668
     - 6.81
     - 8.089
     - 9.222
   * - Smallest step
     - 1.492
     - 0.004928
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
     - 0.003285
     - 1.463
     - 1.466
     - 1.471
     - 1.476
     - 1.481
     - 1.484
     - 1.486
     - 1.489

The 99.9th percentile of the worst level error is 7.532 mV and the greatest of the 100,000
draws 9.222 mV, against the 15 mV limit, and no step falls below 1.463 mV, so every
draw is monotonic. The class-AB buffer's offset sigma (1.61 to 1.82 mV) is larger than the
class-A buffer's (0.71 to 1.29 mV), because its folding sources hold a fifth of the class-A
buffer's gate area, and the level errors of the draws grow with it.

Against the transistors
~~~~~~~~~~~~~~~~~~~~~~~

The clean-clone .ci/run of commit 94c50cb gives 5.609 mV as the worst level error of the channel's 30
mismatch samples (levels_mismatch, sample 7) and 1.477 mV as their smallest step
(monotonic_mismatch). The worst level errors of the 30 samples spread from 1.615 to 5.609 mV,
with a mean of 3.171 mV and a sigma of 1.034 mV.

Both agree with the model. The channel's 5.609 mV lies at the model's median of the worst of 30
draws (5.668 mV), its 1.477 mV at the 10th percentile of the least of 30 draws, and the mean and
sigma of the worst error of one sample (3.171 and 1.034 mV) lie close to the model's (3.019
and 1.096 mV). The spread comes almost all from the buffer offset, so the model's tail
follows the offset sigma of the 30 samples it was given. A sigma from 30 samples is known only to
about 13 %.

Limits of the model
-------------------

The model carries no charge injection or decoding glitch at a code change, so it does not
reproduce the jump at the start of the transistor rise or the upward kick at the start of the
fall, which the buffer's input pair makes, and its slew rate is one rate for each edge. Its
mismatch draws hold the string segments independent of each other, draw the offset from a sample
covariance of rank at most 29, and place the offset by the nominal tap voltages. The mismatch
study runs at tt alone, where the block benches take their samples.
