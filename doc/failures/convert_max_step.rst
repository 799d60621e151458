Longer maximum step moves the integrator states
===============================================

A maximum step of 10 ns in place of 2 ns in convert's transient was tried as a way to shorten a conversion. It shortened the run by about 14%, but it moved integrator1's output at the end of a slot by up to 217 uV, so it was not kept.

Both runs were convert's deck at tt and +0.5 VR on commit ec42d54 (integrator1 extracted, the other blocks schematic), stopped at 22.5 us, which is 10 us of conversion after the start. They ran one thread each, side by side with up to eight other ngspice runs on the eight cores.

.. list-table::
   :header-rows: 1

   * - Maximum step
     - 0 to 12.5 us
     - 12.5 to 22.5 us
     - Accepted and rejected points, 12.5 to 22.5 us
   * - 2 ns
     - 195 s
     - 362 s
     - 15,383 and 3,857
   * - 10 ns
     - 180 s
     - 310 s
     - 12,980 and 3,910

Against the whole conversion of the same commit and input, the run at 2 ns gave exactly the same integrator outputs at all 156 slot ends up to 22.5 us. The run at 10 ns differed by up to 217 uV in integrator1's differential output (half 0, period 9, slot 6), by up to 53 uV in integrator2's and by up to 0.78 mV in integrator1's output common mode.

Cause. Most of the time points are forced by the phase-line edges and by the rejections around them, not by the maximum step, so the longer step removes few points. Between the edges the trapezoidal method at a relative tolerance of 1e-3 then takes steps whose truncation error is of the order of 0.1% of the integrator swing, and that error stays in the integrators.

Status. The maximum step stays at 2 ns. A step between 2 and 10 ns was not tried.
