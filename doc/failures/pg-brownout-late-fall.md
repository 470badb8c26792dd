# Power-good falling late on a brown-out

On the start-up testbench, where `vstore` falls slowly from 1.8 V to 0.8 V after the hold, `pg` fell at 83.3% of the final rail at ff_hot with no rail load (84.1% at 2 uA). At tt and ss_cold it fell at 84.5% to 85.9%, inside the 84% to 90% window but low. The falling trip had been set for 40 mV below `vref`, which gives 86.9% on a slow rail ramp with `vstore` held high.

The comparator core was not the main cause. With `vref` and `vstore` held, the static falling trip at ff_hot moves only from -44 mV at 1.8 V to -39 mV at 1.05 V, and it moves towards `vref`, which makes `pg` fall earlier. The error came from the reference and from the ramp. At ff_hot the pass device has almost no dropout, so the rail reaches 87% only when `vstore` is near 1.05 V, and there `vref` has already sagged from 0.948 V to about 0.92 V. The latch also lags the falling input by about another 1% of the rail. Both errors move the fall in the same direction, and they are largest at ff_hot because the fall happens at the lowest `vstore` there.

The cross-coupled device xm6 was reduced from 4.2 to 2.4 load units, which moves the static falling trip to about 18 mV below `vref` with `vstore` high. The rising trip does not change. On the testbench `pg` now falls at 86.1% to 87.9% at every corner and load, and it still rises at 97% to 99%. With `vstore` held high and the rail ramped slowly, `pg` now falls at about 89% of the nominal rail, so a brown-out caused by the load alone has only about 3% of hysteresis. The reference was later made to hold `vref` closer at low `vstore` and the trip was set again to about 29 mV below `vref` (see the note on the reference sagging at low storage).
