Noise bench refused its own sweep after reading across the capacitor nets
=========================================================================

Once the noise bench read Cs1 and Ci1 across integrator1's own nets (tpp to bpp, sump to c1p and their n-side twins) instead of inside the kit's cap_cmim, it stopped with "the noise density falls as f^-0.82 at its end, too slowly to converge" at tt (signoff sim of noise, schematic).

Cause. The kit's cap_cmim holds a 55 mOhm resistor in series with its capacitor. Read at the pins, its thermal noise adds a flat density that is not stored charge and never rolls off, so the tail of the sweep no longer falls as 1/f^2.

Fix. Each sensed voltage passes through a noiseless 100 GHz low-pass (a resistor with noisy=0 and a capacitor), far above every pole of the switched paths, and the sweep runs to 1 THz, a decade past it. The figure at tt is 0.298 LSB rms against 0.30 LSB rms read inside the model before (signoff sim of noise, schematic), and 0.283 LSB rms with integrator1 extracted (the whole `.ci/run` on a clean clone of commit e5ffcbb).
