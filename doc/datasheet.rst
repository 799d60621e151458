snipe-tally datasheet
=====================

snipe-tally is a 12-bit second-order incremental ADC hard macro on IHP SG13G2 for the vital-sign channel of a wearable patch chip. One conversion integrates the input for 74 periods of 500 ns, inverts the second integrator, and integrates minus the input for 74 more, so the offsets and the switch charge injection of both integrators cancel inside the conversion and the code needs no trim. The input and the reference share one sampling capacitor, so the gain rests on no capacitor ratio. The macro powers down between conversions and wakes into its idle state.

Sources of the figures
----------------------

Each figure below is marked with its source:

- **extracted**: integrator1 (with ota1) simulated from its drawn and extracted layout, with the other analog blocks as transistor schematics with estimated wire loads.
- **schematic**: every analog block simulated from its transistor schematic with estimated wire loads.
- **model**: the real-number model, with its parameters taken from block simulations at the same corner on the netlists that the converter uses.
- **routed**: the sequencer after the kit's OpenROAD flow.
- **estimate**: a figure computed from the devices, not from a layout or a simulation of the whole.

Unless a row says otherwise, the transistor figures come from the sign-off run of ``signoff/snipe_tally.toml`` inside the whole ``.ci/run`` on a clean clone of commit 92e2247, with integrator1 extracted, and so do the model figures at tt, slow and fast and the sequencer's figures. The present design differs from 92e2247 in its interlocked phase-line drivers, integrator2's reset levels and the sequencer's single capture of each comparator bit, so these figures are of the earlier circuit. The whole ``.ci/run`` on commit eb12384, on the present circuit, gave the same codes at every corner and crossing but one (1023 at slow and +0.5 VR, 1 LSB low, with model_lsb 1), and the README's results table gives its figures. The model's figures at the two crossings come from ``signoff sim signoff/snipe_tally.toml model`` on the same circuit (commit c714b8d) and are marked so. The corners of that run are:

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdda and vddd
     - Temperature
   * - tt
     - typical
     - 1.2 V
     - 27 C
   * - slow
     - ss
     - 1.08 V
     - −40 C
   * - fast
     - ff
     - 1.32 V
     - 105 C
   * - sh (crossing)
     - ss
     - 1.08 V
     - 105 C
   * - fl (crossing)
     - ff
     - 1.08 V
     - 105 C

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - vdda, vddd (from one source, at most 50 mV apart)
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Temperature
     - −40
     -
     - 105
     - C
   * - Clock clk, 50% duty
     -
     - 16
     -
     - MHz
   * - Reference VR = refp − refn, at 0.6 V common mode
     -
     - 0.4
     -
     - V
   * - Differential input, at 0.6 V ± 0.1 V common mode
     - −0.8 VR
     -
     - +0.8 VR
     - V
   * - Source impedance of input and reference (as simulated)
     -
     - 1
     -
     - kΩ

The upstream channel must hold the input steady for the 148 periods of a conversion.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdda, vssa
     - supply
     - analog supply
   * - vddd, vssd
     - supply
     - logic supply, from the same source as vdda, because the phase lines enter the clock drivers without level shifters
   * - inp, inn
     - analog input
     - differential input
   * - refp, refn
     - analog input
     - differential reference
   * - clk
     - input
     - 16 MHz clock
   * - pd
     - input
     - power-down, active high, asynchronous
   * - start
     - input
     - a rising edge starts a conversion
   * - code[12:0]
     - output
     - two's complement, one LSB is 2 VR / 4096 (195 uV at VR = 0.4 V), valid while done is high
   * - done
     - output
     - rises with a new code, falls at the next start or at pd

Timing
------

After pd falls, or after the supplies ramp up with pd low, the bias raises ready and the sequencer waits 160 clocks (10 us). A start given during that wait is held until the wait ends. A start given while ready is low or during a conversion is ignored. Give start at least 3 us after the pd release, and expect a valid code only once the supply has been in range for 10 us, because ready cannot tell 0.8 V from 1.08 V.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
     - Source
   * - Conversion, from the clock edge that samples start to the last residue decision
     - 1,189 clocks, 74.31 us (three clocks to the first slot, 148 periods of eight slots, two slots for the residue)
     - RTL
   * - Scaling of the count to the code, after the residue
     - 12 clocks whatever the count, one restoring-division step a clock
     - RTL
   * - Latency from the clock edge that samples start to done
     - 1,201 clocks, 75.06 us
     - RTL; convert checks it in every transistor run
   * - Wake-up wait after ready rises
     - 160 clocks, 10 us
     - RTL
   * - Bias within 2% of final after the pd release
     - 4.03 us at tt, 4.81 us at slow, 3.61 us at fast, 5.01 us at ss, 1.08 V, 105 C (limit 10 us)
     - schematic, wake_pd
   * - Bias within 2% of final after the supply reaches 1.08 V on a 100 us ramp
     - 0 us at tt and slow, 1.07 us at fast (limit 10 us)
     - schematic, wake_ramp

Accuracy
--------

The code error is the distance of the code from the ideal code (−1536, 0 and 1024 at −0.75 VR, 0 and +0.5 VR). Each transistor conversion is one 75 us transient of the whole macro, the sequencer running in ngspice through d_cosim.

.. list-table:: Code at the three test inputs, extracted
   :header-rows: 1

   * - Corner
     - −0.75 VR
     - 0
     - +0.5 VR
     - Largest error
   * - tt
     - −1536
     - 0
     - 1024
     - 0 LSB (limit 2 LSB)
   * - slow
     - −1536
     - 0
     - 1024
     - 0 LSB (limit 3 LSB)
   * - fast
     - −1536
     - 0
     - 1024
     - 0 LSB (limit 3 LSB)
   * - sh
     - −1536
     -
     -
     - 0 LSB (limit 3 LSB)
   * - fl
     -
     -
     - 1024
     - 0 LSB (limit 3 LSB)

Over five fixed-seed mismatch samples of every device at tt, the code at 0 is 0 in each sample (extracted integrator1 with the kit's mismatch models). The two halves of each conversion cancel ota1's input offset, whose three-sigma value over eight seeds is 4.5 mV at tt.

The model converts 513 inputs across ±0.8 VR and finds each code transition by bisection to a thousandth of an LSB. Its INL is the worst distance of the transitions from their best-fit line. The model's code at each test input agrees with the transistor code within the figures below (model_agreement).

.. list-table:: Model INL and agreement
   :header-rows: 1

   * - Corner
     - INL, ota1 offset at three sigma
     - INL, no offset
     - Model against transistor code
     - Source
   * - tt
     - 0.45 LSB
     - 0.48 LSB
     - 0 LSB at every test input
     - model
   * - slow
     - 0.45 LSB
     - 0.48 LSB
     - 0 LSB at every test input
     - model
   * - fast
     - 0.46 LSB
     - 0.48 LSB
     - 0 LSB at every test input
     - model
   * - sh
     - 0.50 LSB
     - 0.50 LSB
     - 0 LSB at −0.75 VR
     - model (c714b8d)
   * - fl
     - 0.49 LSB
     - 0.50 LSB
     - 0 LSB at +0.5 VR
     - model (c714b8d)

Every sign-off conversion runs the model at its own input with its parameters from block simulations at the same corner and prints the difference from the transistor code (model_lsb). It was 0 in all sixteen conversions of the run on 92e2247, the five mismatch samples included. In the run on eb12384, where mismatch samples no longer run the model, it was 0 in every conversion but the one at slow and +0.5 VR, where it was 1.

The model takes its parameters at each corner from block simulations on the same netlists as the converter. alpha1 and alpha2 come from a reference transfer of each integrator on its transistors (int1_step on the extracted integrator1, int2_step on integrator2), against the drawn ratio of 0.5. The gains and unity gains come from the loop decks, the transfer window from the phase-line driver, and ota1's offset from eight fixed-seed mismatch runs.

.. list-table:: Model parameters
   :header-rows: 1

   * - Corner
     - alpha1
     - alpha2
     - ota1 gain
     - ota2 gain
     - ota1 loop unity gain
     - Transfer window
     - ota1 offset, three sigma
   * - tt
     - 0.50091
     - 0.49778
     - 77.5 dB
     - 49.7 dB
     - 18.1 MHz
     - 121.6 ns
     - 4.47 mV
   * - slow
     - 0.50146
     - 0.49774
     - 78.6 dB
     - 49.0 dB
     - 15.9 MHz
     - 120.1 ns
     - 4.48 mV
   * - fast
     - 0.50088
     - 0.49782
     - 75.2 dB
     - 49.1 dB
     - 20.7 MHz
     - 122.3 ns
     - 4.31 mV

The limit is 1 LSB of INL. A floor of about 0.45 LSB comes from mapping the 5,402 raw levels onto 4,096 codes and is a real differential nonlinearity of the converter.

Inputs beyond the range
-----------------------

Beyond ±VR the first loop can no longer follow the input, and a bit stream sticks. The code saturates and keeps its sign. The bench overrange runs one transistor conversion at tt with integrator1 extracted (``signoff sim signoff/snipe_tally.toml overrange`` on commit e1d777f, whose circuit is the present one; its convert deck then held the input and the reference at their levels from the start of the supply ramp). The raw counts were ±5,687 against the ±5,695 of full scale.

.. list-table::
   :header-rows: 1

   * - Input
     - Code
     - Streams stuck
   * - +1.2 VR
     - +2156
     - 3 of 4
   * - −1.2 VR
     - −2156
     - 3 of 4

Between ±0.8 VR and ±VR the code is not specified. The sign-off conversion bench refuses a stuck stream, because a stuck loop at zero input would read as a valid code 0, so these runs have a bench of their own.

Currents
--------

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - slow
     - fast
     - Limit
     - Source
   * - Analog supply current, averaged over a conversion
     - 79.2 uA
     - 52.6 uA
     - 120.5 uA
     - 220 uA at tt
     - extracted, convert
   * - Analog supply current in power-down, logic held in reset
     - 0.014 uA
     - 0.0015 uA
     - 0.71 uA
     - 2 uA
     - extracted, pd_current
   * - The same with vddd 50 mV below vdda
     -
     -
     - 0.73 uA
     - 2 uA
     - extracted, pd_current_split

The analog current over a conversion is 86.3 uA at ss, 1.08 V, 105 C and 112.9 uA at ff, 1.08 V, 105 C. The constant-gm bias holds the transconductance, so the OTA currents rise with temperature by design.

Common-mode levels
------------------

The bias makes vcmi for the top plates and OTA inputs and vcmo for the output common mode. Each is a fraction of a forward-biased junction's voltage plus the PTAT core current in rppd, so the two terms cancel over temperature and no MOS threshold enters.

.. list-table::
   :header-rows: 1

   * - Level
     - tt
     - slow, -40 C
     - slow at 105 C
     - fast
     - Limit
   * - vcmi
     - 0.405 V
     - 0.393 V
     - 0.391 V
     - 0.406 V
     - 0.38 to 0.42 V at ss, 1.08 V
   * - vcmo
     - 0.557 V
     - 0.540 V
     - 0.537 V
     - 0.558 V
     - 0.53 to 0.57 V at ss, 1.08 V

These come from wake_pd in the run on 92e2247 (schematic bias). In DC operating points of the schematic at 1.08 and 1.32 V, at -40, 27 and 105 C, with tt, ss and ff transistors under their own passives and under the other corner's, vcmi stays within 12 mV of 0.40 V and vcmo within 16 mV of 0.55 V.

Noise
-----

The input-referred thermal noise is 0.25 LSB rms at tt, 0.21 at slow and 0.33 at fast (stretch limit 0.5 LSB rms). ngspice has no periodic noise analysis and its devices are silent in a transient, so this figure is an estimate from .noise of integrator1 in each phase, extracted, combined over the conversion's transfers.

Area
----

.. list-table::
   :header-rows: 1

   * - Block
     - Area
     - Source
   * - integrator1 with ota1
     - 149.6 by 94.7 um, 14,162 um²
     - extracted layout
   * - sequencer
     - 1,023 cells on a core of 144.96 by 143.64 um (20,822 um²)
     - routed
   * - bias
     - 39,772 um²
     - estimate
   * - integrator2 with ota2
     - 4,907 um²
     - estimate
   * - two comparators
     - 631 um²
     - estimate
   * - nineteen phase-line drivers
     - 19,919 um²
     - estimate

``make area`` gives the estimates. It sums a footprint for every device of each schematic and scales the sum by the drawn integrator1's ratio of cell area to device footprint (3.77 on the present netlists). On the netlists of commit 92e2247 the analog blocks then take about 79,400 um² and the sequencer's core 20,822 um², about 100,200 um² in all. Much of the bias's estimate is the 57 rppd segments of its two level dividers (see Common-mode levels). The estimate leaves out the wiring between the blocks and the supply rings, and the bias and the drivers are dominated by long resistors, large reservoir capacitors and long-channel devices, whose footprint scales less well than the array and the OTA of integrator1.

Plots
-----

``make plots`` runs the simulations below at tt and draws them. It installs matplotlib from PyPI into a virtual environment under ``build/``.

The plots below were drawn by ``benches/plots.py --reuse`` from ``signoff sim`` runs of wake_pd, model and convert at tt (27 C, 1.2 V) on commit e1d777f, which ``make plots`` starts itself.

.. figure:: model_inl.png

   INL of the model at tt over 513 inputs, with ota1's offset at three sigma (0.452 LSB) and with none (0.483 LSB) (model, ``plots.py --reuse`` on runs of the circuit of commit e1d777f).

.. figure:: integrator_outputs.png

   Differential outputs of both integrators over one conversion at tt and +0.5 VR, code 1024 (extracted integrator1, ``plots.py --reuse`` on runs of the circuit of commit e1d777f).

.. figure:: bias_wake.png

   vcmi, vcmo and the two OTA bias currents after the power-down release at tt (schematic, ``plots.py --reuse`` on runs of the circuit of commit e1d777f).

.. figure:: integrator1_layout.png

   The drawn integrator1 (``make picture``).

Known limitations
-----------------

The following items stand open in ``signoff/pending``:

- The late fall of the phase lines misses its 1 to 2 ns window at two crossed corners (2.18 ns at ss, 1.08 V, 105 C and 0.90 ns at ff, 1.32 V, −40 C, and 2.24 and 0.94 ns on the interlocked driver of commit 8a786c0, schematic). The order between the lines that the window stood for is held by an interlock, with at least 3.2 ns from a late fall to the next rise under 0.5 ns of input skew. No code has been seen to move from it.
- At ff, 1.08 V and 105 C the bias's vcmi dips about 46 mV when integrator1's reset opens, and ota1's input common mode sits about 27 mV below vcmi at period 0 and 45.5 mV below at period 72 at −0.75 VR, against the 50 mV that convert allows (``make crossings`` on commit c714b8d). The codes at all three inputs there are exact.
