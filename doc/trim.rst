Trim procedure
==============

The three trim pins short binary-weighted segments of the divider's lower string (trim0 two units, trim1 four, trim2 eight), so each code sets the falling ratio k_fall and the threshold ``vth = (vref0 - s 1.50 V + vos + vlag) / (k_fall - s)``. A higher code shorts more of the string, lowers k_fall and raises the threshold. The nominal code 3'b100 gives 1.50 V at tt. Because the threshold goes as 1/k, the steps grow toward the high codes, and the carry from 3'b011 to 3'b100 does not land exactly one least-significant step above 3'b011. The model bench gives steps of 14.5 to 18.0 mV at tt (14.4 to 17.9 mV at ss_cold, 14.6 to 18.1 mV at ff_hot) and a span of -61.5 to +52.2 mV about the nominal code.

Procedure
---------

You trim each part once, at one supply ramp rate and temperature, as follows:

1. Hold the trim pins at 3'b100 and measure the falling threshold vth(3'b100) on a slow falling ramp (the threshold testbench uses 0.05 V/ms through its last 55 mV).
2. Set 3'b101, measure vth(3'b101), and take the step as the difference.
3. Choose the code ``4 + round((1.50 V - vth(3'b100)) / step)``, limited to 0 to 7.
4. Set that code and measure the threshold again. This last figure is the trimmed threshold.

The code is chosen from one measured step, so the residual error has two parts: half the step at the chosen code (up to 9 mV), and the error of extrapolating one step over several codes, which the unequal steps cause (about 1 mV for each code away from 3'b101). The project row trimmed_threshold therefore holds the trimmed falling threshold within 1.50 V +/- 10 mV. Equal steps of 16 mV would leave at most half a step, +/- 8 mV.

Results
-------

The trim command bench (benches/trim_search.py, bench ``trim`` of the sign-off configuration) runs the procedure on the whole monitor, extracted drawn cells included, with the threshold testbench at each step. It runs at tt, ss_cold and ff_hot (row trimmed_threshold) and on three seeded mismatch samples at tt (row trimmed_threshold_mismatch).

The model bench predicts the trimmed threshold in two ways. ``trimmed`` applies the procedure to the model's own thresholds at each code, and ``trim_residual`` is the largest error of the trimmed threshold when the comparator's input difference is shifted over +/- 3 times the model's threshold sigma, which stands for mismatch (the shift moves every code's threshold alike, and the procedure sees it as a part would):

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - untrimmed vth_fall, model
     - 1.5031 V
     - 1.4893 V
     - 1.5143 V
   * - trimmed, model (code)
     - 1.5031 V (3'b100)
     - 1.5059 V (3'b101)
     - 1.4979 V (3'b011)
   * - largest trimmed error over +/- 3 sigma of mismatch, model
     - 8.3 mV
     - 8.9 mV
     - 8.8 mV

These model figures, and the trim bench on transistors below, come from the sign-off run of the CI job of commit e5a1a9b (extracted drawn cells):

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Run
     - vth(3'b100)
     - Measured step
     - Code
     - Trimmed
   * - tt
     - 1.5032 V
     - 16.74 mV
     - 3'b100
     - 1.5032 V
   * - ss_cold
     - 1.4894 V
     - 16.62 mV
     - 3'b101
     - 1.5060 V
   * - ff_hot
     - 1.5144 V
     - 16.83 mV
     - 3'b011
     - 1.4979 V
   * - tt, sample 1
     - 1.5193 V
     - 16.95 mV
     - 3'b011
     - 1.5029 V
   * - tt, sample 2
     - 1.5066 V
     - 16.82 mV
     - 3'b100
     - 1.5066 V
   * - tt, sample 3
     - 1.5007 V
     - 16.65 mV
     - 3'b100
     - 1.5007 V

Every trimmed threshold lies within 1.50 V +/- 6.6 mV, inside the row's +/- 10 mV, and at each corner the model's trimmed threshold and code agree with the transistors' within 0.2 mV. The three samples are few, and the model's +/- 3 sigma residual of about 9 mV is the better guide to the trimmed accuracy of a population.

Temperature is not trimmed. Over 0 to 70 C the untrimmed falling threshold moves by at most 4.3 mV at any corner (threshold testbench, the same CI run, extracted), and that drift adds to the trimmed error once you trim at one temperature. With the model's worst residual of 8.9 mV, a part trimmed at 27 C can reach about 1.50 V +/- 13 mV over temperature by the model.
