VCO ring fed a fixed current, one band
.include header.spice
.include ../blocks/vco.sp

.param current=1m

* SUPPLIES AND CONTROLS
Vcore vdd_core 0 {vdd}
Vlogic vdd_logic 0 {vdd}
Ven en 0 {vdd}
Vhigh high 0 {vdd}

* BLOCKS
* Band 4 is the band nearest 8 GHz at tt.
* The ring's current comes from an ideal source, so that the ring's own spread shows apart from the
* regulator's.
Iring 0 vring {current}
Cring vring 0 2p
Xvco vring 0 0 0 0 0 0 0 0 0 0 0 high high high high en op on vdd_core 0 vco

* LOADS
* Stand-ins for the output buffer, the check divider and the divider's injection gates
Nbuffer_pn buffer_p op 0 0 nmos_lvt l=20n nfin=3
Nbuffer_pp buffer_p op vdd_logic vdd_logic pmos_lvt l=20n nfin=3
Nbuffer_nn buffer_n on 0 0 nmos_lvt l=20n nfin=3
Nbuffer_np buffer_n on vdd_logic vdd_logic pmos_lvt l=20n nfin=3
Ninject_pp inject_gate_p op vdd_logic vdd_logic pmos_lvt l=20n nfin=6
Ninject_pn inject_gate_p op 0 0 nmos_lvt l=20n nfin=3
Ninject_np inject_gate_n on vdd_logic vdd_logic pmos_lvt l=20n nfin=6
Ninject_nn inject_gate_n on 0 0 nmos_lvt l=20n nfin=3
Cw_buffer_p buffer_p 0 {cwire}
Cw_buffer_n buffer_n 0 {cwire}
Cw_inject_gate_p inject_gate_p 0 {cwire}
Cw_inject_gate_n inject_gate_n 0 {cwire}

* Start the ring away from its metastable point. Forcing the rails instead upsets gmin stepping at ss and ff.
* The second stage is held too, opposite to the first: with both its inputs below the switching point its
* cross-coupled pair sat near its own metastable point, and the operating point failed at single bands.
* The output buffers are held at the levels the ring's start gives them: b0 at 0.3 V sits near the buffer's
* threshold at ss, and the chain of buffer and loads near its threshold failed the operating point at ss and
* slow-hot at single bands. The hold sets only the transient's first point: band 4 at tt, mid-window, runs
* 8.055 GHz with it and without it.
.ic v(xvco.a0)=0.15 v(xvco.b0)=0.3 v(xvco.a1)=0.3 v(xvco.b1)=0.15
.ic v(xvco.first_p)={vdd} v(xvco.first_n)=0 v(op)=0 v(on)={vdd}

.control
let half = @vcore[dc] / 2

* CURRENTS
let currents = vector(3)
let currents[0] = 0.7m
let currents[1] = 1.1m
let currents[2] = 1.6m
let frequency = vector(3)
let vring_level = vector(3)
let index = 0
while index < 3
  let c = currents[index]
  alterparam current = $&c
  reset
  tran 2p 3.4n 0 2p
  meas tran span trig v(op) val=$&half rise=1 td=1.2n targ v(op) val=$&half rise=9 td=1.2n
  meas tran vring_average avg v(vring) from=1.5n to=3.4n
  let frequency[index] = 8 / span / 1e9
  let vring_level[index] = vring_average
  let index = index + 1
end

* FIGURES
let freq_0p7ma = frequency[0]
let freq_1p1ma = frequency[1]
let freq_1p6ma = frequency[2]
let vring_0p7ma = vring_level[0]
let vring_1p1ma = vring_level[1]
let vring_1p6ma = vring_level[2]
echo "freq_0p7ma_ghz = $&freq_0p7ma"
echo "freq_1p1ma_ghz = $&freq_1p1ma"
echo "freq_1p6ma_ghz = $&freq_1p6ma"
echo "vring_0p7ma_v = $&vring_0p7ma"
echo "vring_1p1ma_v = $&vring_1p1ma"
echo "vring_1p6ma_v = $&vring_1p6ma"
.endc
.end
