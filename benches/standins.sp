* BEHAVIOURAL OSCILLATOR
* The phase node integrates frequency in cycles. Its current is scaled by 1e-12 against 1 pF, so one volt is
* one cycle and the node reaches a few thousand volts in a run, which trap integrates exactly. The current
* starts over the first picosecond so that the operating point sees none.
.subckt vco_model vctrl phase vss fzero=8e9 gain=2.5e9 curve=0 vzero=0.35
Bphase vss phase i = 1e-12*min(time*1e12, 1)*({fzero} + {gain}*(v(vctrl,vss)-{vzero})
+ + {curve}*(v(vctrl,vss)-{vzero})**2)
Cphase phase vss 1p
Rleak phase vss 1e15
.ends vco_model

* BEHAVIOURAL DIVIDERS
* fb rises when the oscillator's phase passes a whole multiple of the ratio, with an edge of about 17 ps
* through 200 ohm like a gate.
.subckt divider_model phase fb vdd vss ratio=32 offset=0
Bedge edge vss v = v(vdd,vss)*0.5*(1 + tanh(150*sin(2*pi*(v(phase,vss)/{ratio} - {offset}))))
Rout edge fb 200
.ends divider_model
