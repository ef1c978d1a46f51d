* ==============================================================================
* step_limit.spice  time-step limit for the trip windows of a testbench
* ==============================================================================
* Two 1 pF capacitors across 450 kHz sines a quarter period apart, on from
* start to stop. ngspice's truncation-error control on their charge keeps
* every step at about 19 ns there under first-order Gear, which the
* comparator's regeneration needs, while the rest of the run steps up to its
* maximum. With one sine the step swung from 10 to 20 ns and a third of the
* steps were rejected. Each window opens at a zero of its sine. Nothing in the
* channel connects to them.

.subckt step_limit ref start=0 stop=1
blim1 lim1 ref v = sin(2.827433e6 * (time - {start})) * u(time - {start}) * u({stop} - time)
clim1 lim1 ref 1p
blim2 lim2 ref v = sin(2.827433e6 * (time - {start} - 0.5556u)) * u(time - {start} - 0.5556u)
+ * u({stop} + 0.5556u - time)
clim2 lim2 ref 1p
.ends step_limit

* The same from start on, until DONE rises past 0.6 V (the FAULT pin after
* the last trip of a run), so that the steps grow again once the trip is over.
.subckt step_limit_until ref done start=0
blim1 lim1 ref v = sin(2.827433e6 * (time - {start})) * u(time - {start})
+ * 0.5 * (1 - tanh((v(done, ref) - 0.6) / 0.02))
clim1 lim1 ref 1p
blim2 lim2 ref v = sin(2.827433e6 * (time - {start} - 0.5556u)) * u(time - {start} - 0.5556u)
+ * 0.5 * (1 - tanh((v(done, ref) - 0.6) / 0.02))
clim2 lim2 ref 1p
.ends step_limit_until
