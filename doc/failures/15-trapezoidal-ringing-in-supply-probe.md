# 15 Trapezoidal ringing in the reference start bench

With the new injector, reference_start printed a wake time of 700 µs and a negative supply current after the EN edge at ss. The node voltages of the enabled copy equalled those of the copy started by the supply ramp to six digits, while its supply and unit currents alternated in sign from one time step to the next. The trapezoidal rule had stored the injector's current step in a capacitor's companion model and kept it ringing without damping. The bench now integrates with the Gear method, which damps that mode, and prints 12 µs at ss. The clock, ripple and run benches stay trapezoidal, because Gear damps the crystal far more than its own loss.
