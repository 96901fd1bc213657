* Ring as a phase integrator: frequency from the sensed tail currents, no waveform
.subckt oscillator tail0 tail1 tail2 phase frequency vdda vss
+ f_fit=3.2e9 i_fit=2e-3 gamma=0.8 f_nominal=3.2e9 hold0=0.6 hold1=0.6 hold2=0.6 r_tail=13

* Each tail hangs from a source through the slope of its level with current,
* as the ring's emitters hold it. An ideal source on the tails left the
* operating point without a solution.
vhold0 hold0 vss {hold0}
vhold1 hold1 vss {hold1}
vhold2 hold2 vss {hold2}
vsense0 hold0 sense0 0
vsense1 hold1 sense1 0
vsense2 hold2 sense2 0
rtail0 sense0 tail0 {r_tail}
rtail1 sense1 tail1 {r_tail}
rtail2 sense2 tail2 {r_tail}

* frequency in GHz from the mean tail current
* Braces in an expression are replaced by their text, so every one is bracketed.
bfrequency frequency vss v = ({f_fit / 1e9}) *
+ exp(({gamma}) * ln(max(i(vsense0) + i(vsense1) + i(vsense2), 1e-6) / ({3 * i_fit})))

* Phase ahead of f_nominal in cycles. The integrator carries no current at
* the operating point, where it has no other DC path.
bphase vss phase i = (time > 0) * (v(frequency) - ({f_nominal / 1e9}))
cphase phase vss 1n
rphase phase vss 1e15
.ends oscillator
