Threshold and false-trip model
==============================

The model (model/eritrip_model.py) predicts the falling and rising thresholds, their spread, the noise at the comparator's input and the rate of false trips under supply ripple. Its parameters come from block runs at each corner through the same netlists as the whole monitor, so the drawn comparator and bias core enter as extracted layouts and the divider and the delay as schematics. The model bench (benches/model.py, the command bench ``model`` of the sign-off configuration) runs the blocks, evaluates the model, and then runs the threshold testbench on the whole monitor, so that every corner compares the two. You run it alone with::

   signoff sim signoff/eritrip.toml model --corner tt,ss_cold,ff_hot

Threshold
---------

The comparator trips when the tap meets the reference plus the comparator's offset and lag, ``k vth = vref(vth) + vos + vlag``. vref follows the supply, ``vref = vref0 + s (vdd - 1.50 V)``, so the threshold is solved at the trip point rather than at the corner's supply:

``vth_fall = (vref0 - s 1.50 V + vos_fall + vlag_fall) / (k_fall - s)``

vth_rise takes k_rise and the rising offset and lag, and the hysteresis is their difference. The block runs give each term:

.. list-table::
   :header-rows: 1
   :widths: 20 50 30

   * - Parameter
     - Block run (benches/model/)
     - Analysis
   * - vref0, s
     - eritrip_biasref with the comparator's input as its load, supply swept over 1.45, 1.50 and 1.55 V (reference.sp)
     - DC
   * - k_fall(code), k_rise(code)
     - eritrip_divider at 1.50 V, each trim code with the hysteresis input low and high (divider.sp)
     - operating point
   * - vos, vlag
     - eritrip_comparator biased by eritrip_biasref, its input ramped through vref at the tap's rate in the threshold testbench (0.4 times 50 V/s) and at an eighth of it (comparator_ramp.sp); the lag scales with the rate, so vlag = 8/7 of the difference between the two trips and vos is the rest
     - transient

Spread
------

A shift d of the comparator's input difference moves the threshold by d / (k - s), and a relative error e of the ratio moves k by e k, so ``sigma_vth = sqrt(sigma_vref^2 + sigma_vos^2 + (k vth sigma_ratio)^2) / (k - s)``. The three sigmas come from ``make block-mismatch`` (30 fixed seeds at tt), which writes model/block_mismatch.csv: 2.02 mV for vref and 1.47 mV for the comparator's offset, both through the sign-off configuration with the drawn cells extracted, and a relative 8.7e-4 for the divider's falling ratio at the nominal code (schematic). With them the model gives 6.4 mV (the results below). The threshold testbench's 30 seeded samples gave 8.52 mV in the same CI run. In that run the reference's own mismatch row read 2.48 mV, because the cells added in release 0.4 change the order in which the samples are drawn, and with 2.48 mV in place of 2.02 mV the model's equation gives 7.3 mV. Thirty samples leave an uncertainty of about 13 % on a sigma, and the seeds of the threshold testbench scatter as the README gives, so the model and the transistors agree within that. The table model/block_mismatch.csv was not rewritten in release 0.4.

Noise
-----

The noise is an estimate from .noise runs at 1.50 V, with ngspice's sparse solver (KLU gives wrong .noise results), and it says so. Three densities add at the comparator's input: vref's output noise with the comparator as its load (reference.sp), the tap's noise (divider.sp), and the comparator's input-referred noise with both inputs held by sources at the trip (comparator_noise.sp). The first stage's small-signal response ``|A(f)/A(0)|^2`` (pole near 80 kHz at tt) sets the band that reaches the decision, and the densities are integrated from 1 Hz to 100 MHz through it.

The kit's res_xhigh_po model makes no thermal noise in ngspice, because its body is a behavioural resistor: the tap's density at 1 Hz is 0.1 % of 4 k T R for the divider's source resistance k (1 - k) R. The model therefore adds ``4 k T k (1 - k) R`` shaped by the tap's own filter (from the same divider run's AC response). The thermal noise of Rb, R1 and R2 in the reference is missing in the same way and is not added, so the reference's figure is low by that part.

False trips under ripple
------------------------

A supply sine of peak amplitude a reaches the tap through the divider and its filter (H_tap) and vref through the reference's supply rejection (H_ref), both from AC runs, so the input difference carries ``a |H_tap - H_ref|``. The margin left at a supply level V above the threshold is ``m = (V - vth_fall) (k - s) - a |H_tap - H_ref|``. Gaussian noise of rms sigma and spectrum S(f) crosses a level m at Rice's rate ``nu = nu0 exp(-m^2 / (2 sigma^2))`` with ``nu0 = sqrt(int f^2 S df / int S df)``, and the chance of at least one false trip in a time T is ``1 - exp(-nu T)``. The margin is taken at the ripple's peak for the whole cycle, so the rate is an upper bound. A ripple larger than the margin is counted as a certain trip. The comparator's own filtering of the ripple is left out, which again errs on the safe side.

Results
-------

From the model bench at each corner in the sign-off run of the CI job of commit e5a1a9b (figures in mV unless a unit is given):

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 20

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - vth_fall, model
     - 1.5031 V
     - 1.4893 V
     - 1.5143 V
   * - vth_fall, transistors (threshold testbench at the corner's temperature, extracted)
     - 1.5032 V
     - 1.4894 V
     - 1.5144 V
   * - model_agreement (at most 8 mV)
     - 0.09
     - 0.11
     - 0.04
   * - vth_rise, model and transistors
     - 1.5486 and 1.5479 V
     - 1.5349 and 1.5343 V
     - 1.5596 and 1.5590 V
   * - vref0
     - 602.85
     - 597.57
     - 607.19
   * - s (mV/V)
     - 1.86
     - 2.30
     - 1.63
   * - vos_fall and vlag_fall
     - -0.86 and -0.46
     - -0.98 and -0.56
     - -0.81 and -0.37
   * - trim steps
     - 14.5 to 18.0
     - 14.4 to 17.9
     - 14.6 to 18.1
   * - trim span about 3'b100
     - -61.5 to +52.2
     - -61.0 to +51.8
     - -61.9 to +52.5
   * - threshold sigma
     - 6.40
     - 6.40
     - 6.40
   * - noise at the input (reference, comparator, tap), uV rms
     - 86, 124, 40
     - 78, 109, 34
     - 105, 144, 50
   * - noise at the input, total, and at vdd, uV rms
     - 156 and 392
     - 139 and 348
     - 185 and 465
   * - ripple at the input for 100 mVpp at 10 MHz, mVpp
     - 0.75
     - 0.72
     - 0.78
   * - ripple at the input, transistors (ripple testbench, input_ripple), mVpp
     - 1.96
     - 2.10
     - 1.89
   * - false trips a year at 1.70 V with 100 mVpp at 10 MHz
     - 0
     - 0
     - 0

The transistor row of the ripple comes from the ripple testbench of the same run, which prints the peak-to-peak of vtap - vref_f over the 10 MHz ripple, less its slow drift, at the comparator's own inputs behind the vref filter. The model's ripple at the inputs is 0.34 to 0.41 times that figure (0.56 to 0.78 times before the divider's drawn-unit loads and the filter). The model takes its transfer functions at 1.50 V from small-signal runs of the divider and of the reference without the filter, while the testbench rides on 1.70 V and includes the comparator's kickback on both inputs, and the difference has not been traced further. At 1.70 V the margin at the input is about 78 mV, some 40 times either ripple figure and some 500 times the noise, so the rate underflows to zero with either. The ripple bench on the whole monitor checks the same case on transistors (ripple_immunity, rst_min at least 1.65 V at every corner).

The falling threshold on transistors moved 0.5 mV down with the vref filter, and the model, whose comparator runs take vref without the filter, now agrees within 0.04 to 0.11 mV against 0.52 to 0.71 mV before. The filter holds the comparator's reference input for 100 us, so the comparator's kick on that input no longer moves it, which points at that kick as the cause of the earlier difference, and it has not been traced further.

The datasheet plots the chance of a false trip within a year against ripple amplitude at 1.55 V.
