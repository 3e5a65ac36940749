# Design failures

Each entry is a failure met while designing, with its cause and its fix. Open ones say so.

## VCO, regulator and bias
- **Band plates had no DC path.** The transient operating point failed with a time step too small. Bleeders of 1 Mohm to vss let off switches open on negative swings of -0.3 V, and the frequency drifted 2 to 3%. We tie each plate through 1 Mohm to its own stage output instead.
- **Regulator set point as a fraction of vdd.** vring moved -36 and +29 mV at ss and ff, a corner factor of 0.67 and 1.51 that the bands cannot cover. We then stacked two weak-inversion diodes and tapped a quarter of the way back to vdd, which gave 0.89 and 1.24 at the first corners (ss hot, ff cold) and failed over temperature (below).
- **Regulator saturated at ss.** The replica pmos was too small for the hot, slow replica load, so the pass gate sat at the amplifier's floor and vring fell 55 mV short. The replica is now 2 fins and the pass devices 240 and 80.
- **Kvco bunched at the top of the window.** One degenerated nmos on vctrl is subthreshold at 0.15 V, so the upper half of the window had 2.4 times the gain of the lower half. A complementary pmos branch evens it out.
- **Slow frequency settling.** With 4 pF on vring the frequency took over 2 ns to settle within 0.2%. The decoupling is now 2 pF.
- **Forced rails in `.ic` gave a singular matrix at ss and ff.** Starting the ring at 0 and vdd is too hard a kick; 0.15 V and 0.3 V start it cleanly.
- **Tuning deck aborted at ff with a 2.5 ps step.** A time step too small on the bias's half-supply node repeated at the same point. The tuning deck runs at a 2 ps maximum step.
- **Ring slowest at ss and cold.** At the ring's supply near 0.43 V these devices show temperature inversion, and the set point referred down from vdd fell as they cooled. In the tuning deck of that regulator the fastest band reached 4.71 GHz at ss (-40 C), the slowest band ran 7.68 GHz at ff (125 C) with 18.7% overlap, and typical at -40 C reached 8.55 GHz only at the top of the window. A ring fed a fixed current settles at whatever supply its devices need, and this ring needs nearly the same current for the same frequency at every corner, so the regulator now feeds the ring a current: the amplifier sets the current at which a 1-fin diode of the ring's device equals it across a resistor, and six pass devices of 32 fins repeat 96 times that current for the ring.
- **Ring current defined by vdd over a resistor.** Our first current-fed regulator took ibias_vco (vdd/2 across 35 kohm) into the diode. The current then moved by 0.79 and 1.31 at ss and ff, and band 4 at mid-window ran 6.33, 7.61 and 9.05 GHz at ss, tt and ff (vco deck). The current is now the diode's voltage, less a fifth of vdd, over a resistor. The diode's voltage rises where the resistors do, at ss and cold, which cancels most of the resistor's spread.
- **Replica at twice the ring's current density.** We tried a diode at 20 uA a fin, to give the reference current a rising temperature slope for slow-hot. It put the replica node near 0.58 V, 80 mV below vdd at ss. The replica pmos then ran in deep triode against pass devices at 0.2 V, band 4 at mid-window fell to 6.97 GHz at ss, and Kvco to 1.5 GHz/V (vco deck). The diode stays at 10 uA a fin, where its voltage is the ring's supply.
- **Operating point failed at single bands.** With the current-fed regulator the tuning deck's operating point failed at typical-cold band 14, ss band 6 and ff band 1, in gmin and source stepping or at the first time point, and the bench failed. The start values held a0 and b0 at 0.15 and 0.3 V, both below the switching point, so the second stage's cross-coupled pair sat near its own metastable point. The decks now hold a1 and b1 at 0.3 and 0.15 V as well.
- **Tuning deck lost a control point.** Each run stopped 7.5 periods of a guess from the band before, so at typical and -40 C band 0 at 0.15 V ran 6.17 GHz against a 9 GHz guess, the measure failed and the guess stayed stale for every band after it. Each band's low-end run is now sized for the slowest frequency the deck accepts (2.5 GHz), and its mid and high runs for the frequency just measured at its low end, since vctrl tunes monotonic rising. A failed measure prints a failure that fails the bench.
- **Kvco spreads with the corner (open).** The control branches carry the corner's thresholds: at ff, hot and fast, both likely conduct over most of the window, and at ss neither fully does mid-window. Band 4 has 2.42 GHz/V at ss and 4.32 GHz/V at ff, averaged over the window (tuning bench). The pump table holds Icp Kvco / N within 24% of its target at tt, ss and ff, close to the 30% limit. With the scaled regulator and its start device the tuning bench's Kvco at 8 GHz is 2.44, 3.51 and 4.74 GHz/V at ss, tt and ff (bands 3, 4 and 6), and 1.56 GHz/V at slow-hot (band 1). The ring's current gain, d ln I / d vctrl at 0.35 V, is 0.68, 0.98 and 1.29 /V at ss, tt and ff and 0.54 /V at slow-hot (DC sweep of bias and regulator into a fixed vring). Wider degeneration resistors with wider control devices scale it down at every corner alike, so they do not narrow the spread. The pump table's limit at ff is under Model bench.
- **Slow-hot is the slowest point (open).** A ring fed a fixed current runs slower hot, and the reference current is nearly flat with temperature, so at band 4, mid-window slow-hot runs 6.69 GHz against 8.19 GHz at typical, and its worst overlap is 20.7% (tuning bench). The crossing still covers 6.0 to 8.0 GHz; with the scaled regulator it runs 2.92 to 8.90 GHz with a worst overlap of 27.3% and a Kvco at 8 GHz of 1.56 GHz/V (`python3 -m benches.tuning --corner slow_hot`, schematic). The low gain also sets the loop's bandwidth there (Crossings, below). A reference current that rises with temperature is the fix to try.
- **Slow start of the ring's supply (open).** The pass devices now carry the ring's current and no more, so from a cold start vring charges its 2.4 pF at about 1 mA. At ss the bias block also gives no current for the first 1.1 ns, vring reaches 0.44 V at 3.1 ns and the ring starts only then; at tt vring is 0.41 V at 2 ns and the VCO runs 8.00 GHz from 1.5 to 2.5 ns against 8.18 GHz from 2.5 ns (cold-start run of the vco deck with uic, band 4, mid-window). Counting windows that open 2.5 ns after a cold start are too early at ss. A start-up current on vring while it is low, or less decoupling, is the fix to try.
- **Bias deck's standby operating point fails at ss (open).** With the current-fed regulator the bias deck's operating point with en low stops with a time step too small at the bias's half-supply node at ss, so the deck prints nothing there. At tt and ff it runs and matches the first regulator (ibias 10.20 and 13.75 uA, standby 0.67 and 30.4 nA). A pmos holding the regulator's ground node at vdd in standby did not help. The bias block alone converges there: with the regulator taken out of the deck, the standby point at ss and -40 C converges directly, 55 pA of supply current, so the failure comes with the regulator, in its own standby point or in its load on the bias. A sweep of temperature from 25 C, or of the enable from vdd down, fails on the same node.

- **Slow bias start.** The half-supply node (100 kohm into 100 fF, 10 ns) and a 1-fin tail slewing 100 fF left the regulator without bias current for several ns after a cold start, so vring crawled up at 25 mV/ns. The divider is now 50 + 50 kohm with 5 fF, the tail 8 fins and the compensation 15 fF; vring regulates 2 ns after the enables.
- **Band plates start at 0 V.** From a cold start the off band switches conduct until their plates charge through 1 Mohm (5 ns), and the VCO ran 10% slow. The hold resistors are 100 kohm. Their noise with a band switch on is not yet in the jitter budget.
- **Regulator noise set the jitter.** Our first regulator held vring at a set point from a divider of 740 and
  260 kohm, and the model bench gave 89 ps of random jitter at typical, nearly all from vring. The current-fed
  regulator that replaced it ran its reference, replica, amplifier and control branches near 10 uA and copied
  them 96 times into the ring, whose frequency follows its current, so their relative noise reached the ring
  unchanged: 48.7 ps at typical and 38.6 ps at ff on the model bench with the ring's mean resistance. We scaled
  the reference, replica, sense device, control branches and their resistors 96 times and the amplifier 32
  times, so the pass devices copy the replica one to one. Every current density and voltage stays where it was,
  so the set point, its tracking and Kvco do too, but for the start resistor's share (below). The amplifier's tail takes 64 times ibias_vco, and the
  device count is unchanged at 31. With the small-signal resistance of the ring (see Model bench) the model
  bench gives 2.53 ps at typical, of which the regulator is 2.32 ps (`signoff sim signoff/pll.toml model
  --corner tt`, schematic and model). At ff it gives 2.31 ps, of which the regulator is 2.07 ps (`--corner ff`, with the chirp centred on
  the divider's own frequency). With the start device, the divider on the regulator's vdiv and the divider's
  injection gates as the VCO's load, it gives 2.78 ps at typical (regulator 2.55 ps) and 2.65 ps at ff
  (regulator 2.39 ps).
- **Start resistor scaled with the reference failed one band at ss.** With the start resistor scaled to 5.2 kohm
  the tuning deck's first time point at ss, band 15, mid-window stopped with a time step too small at
  vdd_logic's branch, and the bench failed. At 52 kohm, about 0.5% of the replica's current, it ran. The
  start device below has since replaced the resistor.
- **Regulator stayed off at ff with vctrl low.** With vctrl at 0 V the pmos control branch holds sense at
  0.20 V at ff, hot, while the replica carrying only the start resistor's 14 uA sat at 0.17 V, so the
  amplifier kept every pmos off. We broke the loop at the gate and swept it from 0 to vdd: at ff with vctrl at
  0 and 0.15 V, and at fast-hot-low with 0.15 V, the amplifier's output crossed the gate three times, the third
  a stable state with no current. Leaving standby (en rising with vctrl at 0 V, band 4, ff) the ring never
  started and vring sat at 0.12 V. An nmos of 16 fins from vdd to the replica, gated by the pass devices'
  gate, now lifts the replica while the gate is high, and the start resistor is gone. In the same sweep, at
  tt, ss and ff and the four crossings with vctrl at 0, 0.15 V, mid-window, vdd - 0.15 V and vdd, the loop
  now crosses once; with no current the replica sits 74 mV or more above sense, and at the operating point
  the start device leaks at most 12 nA (ff, vctrl 0 V). The bias block, swept the same way, crosses once at
  every corner. The ring starts from standby at ff with vctrl at 0 V and runs 7.40 GHz. From standby at every
  corner and crossing with vctrl at 0, 0.15 V, mid-window, vdd - 0.15 V and vdd, and from a supply ramp of
  1 ns (vctrl 0 and 0.15 V) and 10 ns (vctrl 0 V) from zero, the ring starts and settles at its operating
  point's frequency (band 4, the tuning deck's circuit). A DC sweep of the supply from 0 to vdd follows the
  same single branch. At ss the standby operating point itself fails, as in the bias deck, so that start
  begins from rest with the gate at vdd instead. vreg has 32 devices.
- **Operating point failed at ss at single bands.** The tuning deck's operating point failed at ss at band 4,
  mid-window, and band 15 at vdd - 0.15 V, with every kind of stepping, and at band 0 and 15, vdd - 0.15 V with
  the divider's injection gates as the VCO's load. It was not the regulator, whose loop has one operating
  point: the ring's start holds b0 at 0.3 V, near the output buffer's threshold at ss, and the buffer with its
  loads then sat in its high-gain region. Small changes to the loads moved the failure to other bands, and at
  slow-hot one run diverged on the buffer's output. The decks now hold the buffer's nodes at the levels that the ring's start
  gives them, and every band at all three control points converges at tt, ss, ff and the four crossings
  with either injection load (operating points of the tuning deck's circuit). The decks and the model bench
  load the VCO with the divider's injection gates as built again.
- **Divider pass device oversized.** Sized for a third of the VCO's current while the divider ring draws a twentieth, it pulled vdiv above vring, and 0.7 pF on vdiv slowed its start. It became 12 fins with 100 fF, chosen on the measured divider frequency, and is now 15 (divider entries).
- **Injection-gate load upset the tuning deck at ss.** Replacing the deck's stand-in for the divider's injection gates (a 12-fin nmos on each output into 2 kohm) with the new NOR inputs (6-fin pmos and 3-fin nmos) made the operating point of band 9 at the top of the window fail at ss, in every stepping method, and the bench failed with it. The failure was the output buffer's, held near its threshold by the ring's start (VCO, regulator and bias); the decks now hold the buffer's nodes at the levels of the ring's start and load the VCO with the divider's NOR gates again.

## Injection-locked divider and check divider
- **Ring latched instead of oscillating.** Both outputs of each stage sat at one level because the latch inverters were half the main inverters' strength. They are now equal.
- **Locking range under 1%.** A strong DC tail left the injection little effect on the stage delay. The injection device is now the tail while injection is on, and a vdiv-gated device replaces it when injection is off.
- **Band range 2.08 to 1.** The off capacitance of 2 to 3-fin band switches ate the range. The switches are 1 fin with larger capacitors.
- **Check samplers toggled every cycle in lock.** A held-high TSPC output dipped to 0.34 V when its second stage discharged. The second stage is faster and the clocked output device weaker; the dip now stops at 0.56 V.
- **coh read at the reference rate saw a 250 MHz beat as steady.** A divider off frequency by a multiple of 250 MHz against the check divider makes each sample run through a whole cycle between two reference edges, so the logic read the same coh at every edge. Each coh bit is now a sticky change flag: it is set once its sample has been seen both high and low since coh_clr fell, and coh_clr clears it. The samplers stay; the flags add two latches and a NOR a bit, and chkdiv grows from 39 to 76 devices.
- **A set latch on the sample would take the dip for a change.** With the flags loading the sample instead of the logic, the held-high sample dips to 0.49 V at typical. We take the high sample from the second stage, which falls only for a high sample, and the low sample from the sample node only while the clock is low, after the node has settled. A latch node moved by 5 mV in lock at typical (short run of the chkdiv deck).
- **Check divider deck stopped with a time step too small at 2 ps.** It runs at 1.5 ps; the cause is not known.
- **Divider never started in the whole deck.** Its ring is exactly symmetric, so a noiseless run from zero sits at the metastable point even with injection on. Runs kick the ring with an initial condition on x and xb, as they do the VCO's.
- **Injection devices overloaded the VCO.** They were 32 fins, sized for a 0.44 V input, while op and on swing from rail to rail from 6-fin buffers. At 12 fins the divider still locks over 10.9% each side at typical.
- **Trim not monotonic.** The trim devices in the tail stepped 10% down to 0.2%, and a wider trim device made the divider slower. We did not isolate the cause, but the ring's speed saturates in its tail current (a steady tail of 8 and then 16 fins moved it by 3%), so a tail trim cannot step evenly. The trim then became three binary capacitors across each stage, built like the band elements, whose switches take the complement of the bits so that a higher code still runs faster. It was monotonic at every corner (`python3 -m sim.deck benches/ilfd.sp`, schematic, band 4, vdiv 0.435 V): steps of 2.4 to 3.1% over 20.8% at tt, 2.7 to 3.8% over 25.9% at ss and 1.9 to 2.3% over 15.3% at ff, where the passive spread scales the trim capacitors against the devices' own.
- **Binary trim capacitors stepped unevenly.** The first sizing, 0.31, 0.62 and 1.25 fF, stepped 2.4 to 5.4% at tt, largest where the top bit switches, we take it because an off switch leaves in circuit a share of each capacitor that is larger for the small ones. The capacitors became 0.35, 0.62 and 1.08 fF, until the trim moved to pmos capacitors (below).
- **Trim capacitors slowed the ring.** With the tail trim devices gone and the trim capacitors added, the upper locking edge at trim 4 fell to 7.8 GHz. The main and latch devices are now 12 fins instead of 8, which raises the divider's power in lock at the middle of the chirp from 37.8 to 56.0 uW at tt.
- **Injection off does not free the divider.** With inj_en low the divider stayed locked to half an 8.2 GHz input at trim 4 and 5, and ran free only at trim 3 or 6, a leftover pull of about 1 to 2.5% each side. The injection devices kept the oscillator on their gates and only their foot device was switched, so each still pumped charge between its tail and a floating node. Each injection gate is now a NOR of the opposite VCO output and inj_off, which holds the gate at vss with inj_en low; a device gated by inj_off takes the injection device's place in the tail. With injection off and the input ramped from 3% below to 3% above twice the free-running frequency, the divider's frequency in 2 ns windows spreads by 0.029% at tt, 0.025% at ss and 0.037% at ff (ilfd deck, schematic).
- **Injection-dominated tail locked over 20% each side.** With the injection device the only tail path while injection is on, the chirp found no lower edge down to 6.15 GHz. A steady 5-fin device gated by en now carries part of each tail, which brings the half locking range to 9.4% at tt, 10.0% at ss and 8.8% at ff. A 16-fin steady device left no lock at all, so the range falls steeply with it.
- **Single ring devices set a 4.4% offset.** With one device per main and latch transistor, ten fixed seeds of 20 mV `delvtrand` on every divider device (`make ilfd-mismatch`, tt, schematic) moved the free-running frequency by a sigma of 4.4% and a mean of -6.1%. One main device moves the frequency by about 2% for 20 mV and one latch device by 0.4%, while the tail devices move it by under 0.1%. Each main device is now six 2-fin instances and each latch device two 6-fin instances; the figures after the change are in the next entry.
- **Divider offset against the trim.** On the centred trim, with stacked pass legs, three sigma fits inside the trim's reach at tt, ss and ff (divider notes, The trim centred on the spread). After the change, the same ten seeds at tt gave a sigma of 2.68% with vdiv held at 0.435 V. The bench now runs the divider on the regulator's vdiv at the loop's band and held vctrl, where the ring is fed a current and moves less with its own devices, and it takes the share of the vdiv pass devices from a run with all of them shifted by 10 mV. With the pmos-capacitor trim and 15 pass instances (`make ilfd-mismatch CORNER=C`, schematic):

  | Figure | tt | ss | ff |
  |---|---|---|---|
  | divider sigma, mean (%) | 1.89, -0.80 | 1.92, -1.03 | 1.92, -0.69 |
  | divider three sigma (%) | 5.68 | 5.76 | 5.75 |
  | pass devices: gain (% per mV), sigma (%) | 0.564, 2.91 | 0.579, 2.99 | 0.489, 2.53 |
  | three sigma of the whole (%) | 10.42 | 10.66 | 9.52 |
  | trim reach from code 4, down and up (%) | 11.41, 10.69 | 9.08, 8.07 | 13.58, 13.35 |

  The divider's own three sigma fits everywhere, and with the pass devices it fits at tt and ff but not at ss, where the trim's pmos capacitors are inverted over less of the swing and the reach is smallest; the loop's code there is 5, which leaves about 5% upward. The pass devices are now the larger share. Each instance keeps the replica's current per fin, so more instances mean a divider ring that draws more current: 60 would halve the pass sigma but need a ring, injection devices and injection gates four times as large, and those gates load the VCO's output buffers.
- **Divider did not track the VCO over corners.** On the loop's vdiv at its 8 GHz point, injection off, trim 4 ran at 0.901, 0.823 and 0.985 of half the VCO at tt, ss and ff (short runs of bias, vreg, vco, outbuf and ilfd at the loop bench's band and held vctrl, schematic), so the loop bench's trim search ended at codes 7, 7 and 5. vdiv sat within 16 mV of vring at every corner, so the current share was not the cause. With the divider's capacitors held at their typical value the same runs gave 0.901, 0.884 and 0.886: its ideal capacitors, scaled by cspread, made about 37% of its load, against about 15% of the VCO's (the VCO moved 3.0% at ss when its own were held), and the trim capacitors were most of the excess. The trim is now binary pmos capacitors gated by the ring nodes, whose channel is inverted or off with the complement of each bit, so it is device capacitance like the ring's own load. A tail twice as wide moved the ratios by under 1%. Band capacitors 0.7 times as large widened the spread between ss and ff and 1.5 times narrowed it, but would make the divider's band step about 9% against the VCO's 6%, so they stay. With trim capacitors of 4, 8 and 16 fins and 15 vdiv pass instances instead of 12, trim 4 runs at 0.971, 1.003 and 1.028 of half the VCO at ss, tt and ff, and the loop bench keeps trim 5 at ss, 4 at tt and 3 at ff. At tt the loop locks with 1.63 ps of wander (loop bench, schematic). The trim adds 6 devices and the pass devices 3.
- **Output buffers could not resolve the ring at ff.** The ring swings from vss to vdiv, and at ff with vctrl at 0.330 V vdiv was 0.374 V, just above vdd/2 of 0.368 V. In the loop bench's held run at ff with injection on, i stayed between 0.386 and 0.736 V from 2 ns on, so the bench found no divider edges. With injection off at that vctrl and trim 4 the ring ran at 3.77 GHz with x from 0.02 to 0.365 V and i fell only to 0.29 V: the even 3-fin buffers, not the ring, were at their limit. Each buffer is now a 5-fin nmos and a 1-fin pmos, with the same gate load on the ring. i swings from 0.015 to 0.736 V at ff with injection on at trim 4, and the loop bench's held run at ff found the divider at half the VCO.
- **Band step shrank with the trim.** The trim capacitors and the larger ring devices add load that the band capacitors did not grow with, so the step between the bands with five and six elements on fell from 6.4% to 5.0% at tt (free-running, injection off, trim 4, vdiv 0.435 V, schematic), against about 6% in the VCO. The band capacitors are now 1.3 times larger and the ring devices 12 fins, which gives 5.9% and puts trim 4 back at 4.23 GHz.
- **Locking range off centre at trim 4 (open).** On vdiv of the 8 GHz point at typical, band 5 and trim 4 lock
  from 6.54 to 8.02 GHz of input (model bench, divider run), so 8.0 GHz sits at the top edge. The trim must
  carry the centre up by about 10%. Not rerun since the pmos-capacitor trim and 15 pass instances, which put
  trim 4 at half the VCO at the 8 GHz point.
- **Coherence deck blind to a free divider.** The first deck had a 20 ns free window and saw no toggle, and a later one freed the divider with inj_en low, which holds it at trim 4 because of the open fault above. The deck now keeps injection on and moves the divider's drive away from the check divider's input, 3% and then 500 MHz above, so its result does not depend on how far inj_en low frees the divider.
- **Coherence deck never locked at ss and ff.** In band 4 at vdiv 0.435 V the divider ran free at 3.1 GHz at ss and 5.3 GHz at ff (short runs of ilfd alone), outside its locking range around 4 GHz. At ss the deck's vdiv stand-in is 0.485 V. At ff a vdiv of 0.375 V brought the frequency down but left i and q too small a swing for the divider's buffers: no flag set in the off-frequency windows, and i counted 0.69 GHz there (chkdiv deck at ff). The deck takes band 8 at 0.435 V at ff instead. A regulator that lowers vdiv that far at ff would meet the same limit.
- **No locked window at ff (open).** In band 8 the divider ran at 4.26 GHz in the locked window and did not lock to half the 8 GHz input, so both samples changed (101 and 78 changes) and both flags set, as they should for a divider off frequency (chkdiv deck at ff). The off-frequency and beat windows locked to their drives. Band 9, about 6% slower, is the next setting to try.
- **Coherence deck's operating point failed at ss.** Gmin and source stepping both failed, with the deck before the flags as well as after, and node sets on the flag latches did not help. The deck starts from uic, as every deck with divm does.
- **Negative standby power in the coherence deck.** Each edge of the inputs couples about 9 uA into the check divider's supply, and a window that was not a whole number of periods left a negative mean. Both power windows now span whole input periods.
- **Trim run cut at the top code.** In the divider bench (`signoff sim signoff/pll.toml divider --corner C`, schematic), with the injection at the VCO's own mid-window frequency and vdiv from the regulator, only codes 6 and 7 or code 7 alone locked at tt in bands 4, 5, 7, 8 and 9, so the logic raises ratio_fail at every band; codes 0 to 5 ran at 0.81 to 0.97 of half the VCO. At ss no code locked. The divider runs about 10% slow at tt on its vdiv, and more at ss, so it must run faster against the VCO before the trim can centre it: more vdiv pass instances or a lighter ring. With the pmos-capacitor trim and 15 pass instances the trim keeps codes 2 to 4 at tt and 3 or 4 at ff in every kept band (`doc/divider.md`).
- **Divider stopped at the bottom of the window at ff.** In the divider bench at ff the trim keeps code 5 in every kept band (7, 8, 9, 11 and 13), and at mid-window and vdd - 0.15 V the divider locks with half ranges of 4.5 to 5.0% and tracking errors of -1.2 to +2.1%, the worst ratio 2.24. At vctrl 0.15 V it stops after two or three cycles in every band, as it did in the loop bench's held run, so the row has no figure at ff. With mismatch at mid-window of band 7, seed 10 keeps code 6 and reads a ratio of 1.62, and seed 8 does not run with injection on. vdiv at the bottom of the window must stay high enough for the ring to run. With the skewed output buffers the divider locks at 0.15 V in every kept band at ff, with half ranges of 4.4 to 4.6%.
- **Ratio under 2.0 at the ends of the window and with mismatch (open).** In the divider bench on the present blocks (`signoff sim signoff/pll.toml divider --corner C`, schematic) the worst ratios are 1.69 at tt (band 9, 0.15 V, code 2, tracking error +2.53%) and 1.58 at ff (band 7, 0.15 V, code 3, +2.90%), and among the seeds at mid-window of the 8 GHz band 1.84 at tt (seed 2, +2.50%) and 1.09 at ff (seed 6, +3.67%); seed 4 at ff locks at codes 3 and 4 only and raises ratio_fail. At tt band 9 mid-window gives no figure: the lag correction exceeded the half range. The half ranges are 4.3 to 5.4%, so the divider must track the VCO within about 2.3% over vctrl and mismatch; a finer trim step or a divider whose frequency follows vctrl as the VCO's does would narrow the tracking error.
- **Ratio under 2.0, attempt 2 of 3: a wider locking range (open).** Attempt 1 was the pmos-capacitor trim and the skewed output buffers (above). Since then the ring grew to six 2-fin mains and two 6-fin latches and took the trim, while the 12-fin injection and 5-fin steady devices stayed, so the half range fell from the 9.4% of the first ring to 4.3 to 5.4%. We changed the steady device and ran the bench's trim and edges at the worst band of each corner (`benches/divider.py` functions on the bench's circuit, schematic). Half range (%) and worst ratio at 0.15 V, mid-window and vdd - 0.15 V:

  | Steady device, each tail | tt, band 9 | ss, band 7 | ff, band 6 |
  |---|---|---|---|
  | 5 fins gated by en (attempt 1) | 4.28 at 0.15 V, mid-window not read; 1.70 | not run | 4.54 to 5.17; 1.66 |
  | 4 fins gated by en | 5.67 to 6.20 (0.15 V and mid-window); 7.25 | 6.68 to 7.39; 2.08 | 5.74 to 6.55; 1.39 |
  | 3 fins gated by en | 8.06 to 8.71; ratio_fail, every code locks | not run | not run |
  | 8 fins gated by vdiv | 5.19 to 5.34; 11.5 | 4.58 to 5.27; 1.86 | 5.65 to 6.20; 2.02 |
  | 7 fins gated by vdiv | 6.02 to 6.16; 5.56 | 6.15 to 6.49; 2.40 | 6.50 to 7.07; 2.97 |
  | 6 fins gated by vdiv | 7.32 to 7.55; ratio_fail, every code locks | 7.58 to 8.02; 1.95 | 7.68 to 8.19; 1.39 |

  The range cannot reach the plan's 8%. The bench's trim run takes a code as locking within about 2.5% beyond an edge, and at the slow bands the band capacitors shrink the trim step below 3%, so past about 7% every one of the eight codes locks and the logic raises ratio_fail. With the steady device gated by en the range also came out widest at ss, where the trim step is smallest (18.5% over the eight codes at band 4, against 25% at tt and 33% at ff; `python -m sim.deck benches/ilfd.sp --corner C`), and narrowest at ff, where the step is largest. Gated by vdiv, which sits highest at ss and lowest at ff, it evens the range over the corners; we keep 7 fins. Trim capacitors 1.25 and 1.5 times larger, with 4 and 3 fins gated by en, slowed every code, so the runs ended at code 7 and the worst ratio at ff band 6 fell to 1.19 and 1.61. The replace devices went from 4 to 3 fins: with injection off the divider then runs 0.41% below, 0.10% above and 0.90% below the locking centre at tt, ss and ff (ilfd deck, vdiv 0.435 V), where 4 fins put it 1.9% above at tt. The steady device, now at a small overdrive, raises the divider's mismatch sigma (`make ilfd-mismatch CORNER=C`: 2.14, 2.24 and 2.12% at tt, ss and ff, against 1.89, 1.92 and 1.92%); seven 1-fin instances gave 2.00% at tt with other draws and 12 more devices, so they were not kept.

  In the divider bench with these devices (`signoff sim signoff/pll.toml divider --corner C`, schematic, `doc/divider.md`) the half range is 5.9 to 8.2% at every corner and the row is met at tt (2.37, seed 10, code 5, tracking error +2.50%). At ff it reads 1.59 (band 7, 0.15 V, code 3, +4.48%): the trim step there is about 4.3%, the logic keeps the lower of two middle codes, and the divider's frequency rises about 3% more than the VCO's over the window, so the kept code sits up to 4.5% slow at 0.15 V in bands 7, 9 and 10. At ss every trim run locks up to code 7, since the divider runs about 3% slow against the VCO there (trim 4 at 0.971 of half the VCO, entry above); the kept code then sits below the centre (tracking errors up to +5.05%, worst ratio measured 1.42 at seed 3), and seed 10 locks at codes 6 and 7 only and raises ratio_fail, so ss prints no `lock_ratio`. The next attempt lies outside the tails: centre the divider at ss and match its gain over vctrl to the VCO's at ff, both in how vdiv feeds the ring, or a trim step that stays near 3% over the corners.
- **Ratio under 2.0, attempt 3 of 3: the trim centred at ss (open at ff).** On the bench that starts each chirp in lock, the divider of attempt 2 read no figure at ss and 1.36 at ff (`signoff sim signoff/pll.toml divider --corner C`, schematic): at ss every code locked at band 7 and the runs elsewhere ended at code 7, and ratios of 1.21 to 1.54 were read (seeds 7, 10 and 3, band 4 at vdd - 0.15 V); at ff band 6 kept code 3 of codes 2 to 5, and its 0.15 V point sat 5.2% slow against a 7.1% half range. At tt it read 2.37 on the earlier bench. The divider ran about 3% slow against the VCO at ss, so the runs were cut at code 7 and the kept code sat slow.

  We raised vdiv by adding vdiv pass instances and ran the trim at mid-window, and at ff band 6 the edges at 0.15 V (`benches/divider.py` functions on the bench's circuit, schematic). Codes that lock, then the code kept:

  | vdiv pass instances | ss, bands 3 to 7 | tt, bands 4 and 9 | ff, bands 6, 7, 10 and 12 |
  |---|---|---|---|
  | 15 (attempt 2) | runs ending at code 7; band 7 every code, ratio_fail | 3 to 6; 4 and 0 to 6; 3 | band 6: 2 to 5; 3, 0.15 V at +5.2%, ratio 1.36 |
  | 16 | band 3: 1 to 7; 4; band 7: every code, ratio_fail | not run | not run |
  | 17 | 0 to 5; 2 at every band | 0 to 4; 2 and 0 to 3; 1 | 0 to 4; 2, then 0 to 3; 1; band 6 at 0.15 V: +0.62%, half range 6.98%, ratio 11.2 |

  Two more instances move the runs by about two codes at ss and by two to three at tt and ff, so the pass devices do not give the larger move at ss that we aimed at: every band's run at tt and ff now starts at code 0, and at ss the bands' runs end at code 5 and the seeds' at codes 4 to 7. Still, the tracking errors now lie within -3.50 and +3.40% at every corner and every run reads, against +5.2% at ff and ratio_fail at ss before. The divider bench with 17 instances (`signoff sim signoff/pll.toml divider --corner C`, schematic, the three corners at once) reads 2.31 at tt (band 9, 0.15 V, code 1, tracking error -2.75%), 2.24 at ss (band 7, 0.15 V, code 2, -2.97%) and 1.99 at ff (seed 10, band 6, mid-window, code 4, -3.50%). At ff seed 10 locks at codes 1 and 3 to 5 but not at code 2, so the logic keeps code 4 of the shorter run; among the bands the worst at ff is 2.03 (band 7, 0.15 V, code 1, +3.40%). We keep 17 instances: the row is met at tt and ss and misses by 0.007 at ff.

  To reduce the divider's extra rise over the window at ff we moved part of each steady device from vdiv to en, with 17 pass instances, and ran band 7's trim and its edges at 0.15 V and vdd - 0.15 V (`benches/divider.py` functions on the bench's circuit, schematic). Half range and tracking error (%), and ratio, at 0.15 V, then at vdd - 0.15 V:

  | Steady device, each tail | ff, band 7 | ss, band 7 |
  |---|---|---|
  | 7 fins gated by vdiv (kept; divider bench) | 6.91, +3.40; 2.03, then 6.48, +0.62 | 6.67, -2.97; 2.24, then 6.86, -1.48 |
  | 6 fins by vdiv and 1 by en | 5.99, +2.74; 2.19, then 5.92, +0.21 | not run |
  | 5 fins by vdiv and 2 by en | 5.32, +2.29; 2.32, then 5.43, -0.14 | 5.44, -3.90; 1.40, then 5.73, -2.40 |

  The fins moved to en cut the rise over the window by only 0.25 to 0.35% of the 2.8%, narrow the half range below 6%, and at ss the kept code sits further off at 0.15 V, so neither was kept. Not tried for want of time: a fractional pass instance, a tail whose share follows vctrl as the VCO's current does, and a trim step that stays near 3% over the corners. A code that fails inside a run of locking codes (ff seed 10) is the trim run's 1.0 ns window against a beat near the edge, or the divider's own; it has not been looked into. The divider itself did not change, only vdiv, so its free-running frequency against the locking centre, the injection's entry and the trim's steps were not run again; the half range of the bands stays at 6.28 to 6.98%.
- **ilfd deck prints no trim step at ss (open).** At ss the deck's code-1 frequency measure comes out
  empty, on the divider before and after the vdiv-gated steady tail, so `trim_monotonic` and the step figures
  are not printed there (`python -m sim.deck benches/ilfd.sp --corner ss`, schematic). The deck's other
  figures print.

## Detector, pump and filter
- **Standby leakage of 4.7 nA at ss.** The buffer's first stage balanced only near 200 uA of driver current, so at its 10 uA standby current the offset was 36 mV. An l = 80n pair, an 8-fin load mirror and a 30 uA idle sink bring it to 1.3 mV and 0.02 nA.
- **Presets slow or wrong.** The 0.2 V preset took 530 ns and the high preset settled at 0.66 V, because a 2-fin preset pair starved near ground and a small mirror could not reach the driver's gate level. A 16-fin pair, a 100 fF Miller capacitor and an 8-fin mirror fix it.
- **Up and down currents 12 to 17% apart at the window's ends.** Plain mirrors had 0.13 to 0.15 V of headroom there. A quarter-size replica and an amplifier that sets the down bias bring it to 0.2% at mid-window and 2 to 3% at the top at typical. The top of the window at ss is still 7% apart.
- **Down bias settled tens of ns after en.** The replica amplifier's tail of 2 uA slewed bias_n across 1 pF to ground, and while bias_n was low the parked up current, no longer sunk by the pump's sink, pulled the dummy node up to 0.6 V, which the replica then followed. In a transient of the bias block and pump from a cold start with en (code 1, vctrl held at 0.30 V, both currents parked, schematic), the down current came within 2% of its final value 20 ns after en at tt and 44 ns at ss, and 22 ns after en at tt when en rose after standby with the bias block up. At 9 ns, where the loop deck closes its loop, it was 28 of 60 uA at tt and 0.1 of 45 uA at ss, while the up current was on within 2 ns. The amplifier is now compensated by 50 fF across the replica's down device, with 50 fF to ground, and its tail is 16 uA with a 2-fin pair a side, so the slew rate is the tail over the Miller capacitor while the loop's crossover stays near the old one: 108 MHz with 77 degrees of margin at tt and 187 MHz with 71 degrees at ff (the loop broken at the amplifier's replica input, code 1, 0.30 V). A 0.3 uA step into the replica moves bias_n 14 to 20% past its final value at once through the Miller capacitor, then settles within 10% in 2.3 ns with no undershoot at tt and ss. In the same cold-start transient the down current is now 2.2% high at 9 ns at ss and within 2% from 9.3 ns. The pump deck's `*_cold_*_pct` and `*_exit_*_pct` rows give each current's error 3 and 9 ns after en at code 1: from a cold start the down current is 31% high at 3 ns and 2.2% high at 9 ns at tt, and off at 3 ns and 1.5% high at 9 ns at ss, where the bias block is not yet up at 3 ns; after standby it is 26% high at 3 ns and 0.1% low at 9 ns at tt, and 81% high at 3 ns and 0.8% low at 9 ns at ss (`python3 -m sim.deck benches/cp.sp --corner tt`, and the same section alone at ss, schematic). With the block before the change the same rows gave the down current 47% low at 9 ns from a cold start and 55% low after standby at tt, and 99.9% low in both at ss. The up current is within 1.6% at 3 ns everywhere. The early overshoot of the down current after standby is open: the replica node sits at vdd while bias_n is low and slews back at the tail over the Miller capacitor, and the buffer holds the dummy node only slowly. The currents and the standby leakage are unchanged and the match at the window's top is a little closer: at tt the up and down currents at vdd - 0.15 V are 39.0 and 38.9 uA at code 0 (39.9 before), 96.2 and 96.2 uA at code 8 (98.3) and 141.3 and 143.1 uA at code 15 (146.0), at 0.15 V they stay within 1.6% of each other, as before, and the standby leakage is 0.020 nA at mid-window and 0.12 nA at the top, as before. The device count is unchanged.
- **Parked currents pulled the dummy node 0.5 V away.** A class-A sink of Icp/2 and a 48-fin driver were too small; a sink of Icp and a 128-fin driver hold it.
- **Detector operating point came out NaN or mid-rail.** Its dynamic nodes have no DC path. Decks start from initial conditions.
- **lk threshold moved with the corner.** The lock samplers' delays were RCs whose resistor and capacitor both spread with the passives, in the same direction as the process, so lk cleared at 392 ps of phase error at ss and slow_hot and at 184 ps at ff, against 272 ps at tt. Each capacitor is now a 96-fin nmos gate, whose capacitance falls where the threshold rises at the slow corners and so offsets the resistor's spread. lk now clears at 240 to 256 ps of either sign at tt, ss, ff, slow_hot and fast_hot_low (the pfd deck's circuit with fb's delay bisected to 8 ps over two reference cycles, schematic), and the pfd deck's 150 and 350 ps cases read 1 and 0 at each.
- **Preset latched vctrl near vdd.** With the preset on and en low, the operating point put vctrl at 0.684 V, and from a cold start with en high vctrl sat 0.14 V high for tens of ns. The preset pair shared the buffer's mirror, so with both inputs near vdd the input pair in triode kept the driver on, and the preset ran from ibias, which the bias block takes about 30 ns to supply. The preset pair now has its own mirror, and its bias, sink and tail come from vdd, switched by the preset bits.
- **Preset with en high is off at ss and ff (open).** From a cold start with en high, code 1 settles 85 mV high at ss and 26 mV at ff, and code 2 17 mV high at ss. With en low it is right at every corner. The pump's sources switching on before the bias is up is the suspected cause.
- **Pump amplifiers starve at the bottom of the window at ss (open).** The buffer and the down-current
  amplifier have nmos input pairs on vctrl and the dummy node. At ss and -40 C with vctrl at 0.15 V the
  buffer's tail carries 29 nA and the amplifier's 5 nA of their 2 uA; at 0.25 V, 0.84 and 0.29 uA; at 0.4 V,
  1.83 and 1.71 uA (operating points of the pump deck's circuit, up current on, ideal 10 uA bias). The DC
  currents still match, but the down bias then moves at a few mV/us: started with every pump node at vdd, it
  took 54 us to fall back through 0.4 V at 0.15 V and 14 us at 0.2 V, against about 0.2 us to rise to its
  level from a cold start. An input pair that
  works down to 0.15 V cold, complementary or level-shifted, is the fix to try.
- **Up and down currents apart at the top of the window at ff (open).** At vdd - 0.15 V at ff the up current
  is 9.3% below the down current at code 0 and 13.6% below at code 15 (42.9 against 47.4 uA and 173.6 against
  200.9 uA, pump deck at ff), the same shares as with the 40 uA floor (53.0 against 58.4 uA and 180.9 against
  210.5 uA). At mid-window they agree within 1%. The up source's headroom at the top of the window is the
  likely cause. With the 4 uA step code 15 is 92 uA, and the currents there are 112.1 and 120.1 uA
  (6.6%); code 0 is unchanged at 42.5 and 45.1 uA (pump deck at ff).
- **Preset runs from uic aborted at fast_cold.** With the pump deck's preset runs started by uic, since their
  operating point fails at ss and -40 C, the code 3 run at the fast_cold crossing stopped with a time step too
  small on ibias as the preset bits rose at 5 ns, while the pump's nodes were still settling from 0 V. The
  bits now rise at 50 ns, and the run converges there.
- **The detector shared the pump's enable.** The pump's en gates its reference, so presetting needs it high while the detector stays quiet. The detector now has its own enable, pfd_en.
- **DAC step too coarse at the pump's floor.** With Icp = 32 + 8k uA a code step at the floor raised the current
  by a quarter, more than bands 5 to 7 could take between ss and ff (Model bench, pump table). The base leg is
  now 8 fins and the reference diode 120, so the DAC carries half of Icp and the 1-fin leg's 2 uA steps Icp by
  4 uA: Icp = 32 + 4k uA, 32 to 92 uA. The legs, ibias and its other mirrors are as they were, and the device count is
  unchanged. The pump's other figures hold (`python3 -m sim.deck benches/cp.sp --corner C`, schematic, before and
  after the change):

  | Figure | tt | ss | ff |
  |---|---|---|---|
  | code 0 and 15 at mid-window, mean of up and down (uA) | 33.2, 91.9 (33.4, 150.3) | 25.5, 70.5 (25.6, 115.4) | 46.2, 126.2 (46.6, 205.6) |
  | up against down at code 8, mid-window (%) | -0.18 (-0.20) | -0.04 (-0.03) | -0.61 (-0.65) |
  | worst up against down, codes 0, 8 and 15 at 0.15 V, mid-window and vdd - 0.15 V (%) | 1.6 (1.6) | 2.9 (2.8) | 6.8 (9.8) |
  | lowest current at 0.15 V or vdd - 0.15 V, share of mid-window | 0.92 (0.90) | 0.92 (0.91) | 0.89 (0.85) |
  | standby leakage at 0.15 V, mid-window and vdd - 0.15 V (nA) | 0.001, 0.020, 0.124 (same) | 0.001, 0.011, 0.068 (0.000, 0.011, 0.068) | 0.342, 0.043, 0.403 (same) |
  | down current 9 ns after en at code 1, cold start and standby exit (%) | 3.46, -0.08 (3.00, -0.09) | 2.42, -1.64 (1.85, -1.29) | 1.47, -0.02 (1.33, -0.01) |
  | power at code 15, both currents parked (uW) | 211 (298) | 153 (217) | 304 (429) |

  The down current's error after en is the same in uA as before (1.33 against 1.28 uA at tt); code 1 is now 36
  uA instead of 40. The up current is within 0.01% at 9 ns everywhere.
- **Pump lost its dummy node under mismatch.** With single-device up and down sources and replicas, seed 1 at tt gave 28 uA up and 3 uA down at the 8 GHz point, and the dummy node sat 110 mV above vctrl (spur bench's pump points): these devices run in weak inversion, so one device's 20 mV moves its current by about half, and once the down bias fell the buffer, which only pulls up, could not hold the dummy. Sources and replicas of 12 and 8 repeated instances, with the same nominal currents, held every seed at tt; dn held on still loses it at ss (below).
- **Dummy node lost with dn held under mismatch.** With dn held on for 60 ns from the parked point, seeds 2 and 10 at ss let the dummy node climb to 0.63 V and the down current fall to 31 and 2 uA (pump and bias of each seed, code 8 at the 8 GHz point, schematic), since a single 160-fin sink on bias_n sank less than the parked up current and the buffer's driver only pulls up. A sink of 8 repeated instances holds all ten seeds, but it first stopped the model bench's nominal pump points at ss in their sweep of temperature, where Newton's default of 50 iterations a point dropped the sweep into gmin and source stepping from scratch. The pump decks now allow 500 iterations a point, and the 8-instance sink is in the block.
- **Pump current spreads with mismatch.** With the DAC, its reference diode, the sources and their replicas as
  weak-inversion mirrors of repeated instances, the seeds' loops ran 6.50 to 26.91 MHz and 40.4 deg at ss and
  Icp at the 8 GHz point reached 2.5 times the nominal, since repeated instances cut a weak-inversion offset
  only as the square root of their number. The pump is now set by resistors through one mirror ratio and its
  down current by a servo on its own sources (design notes, Pump current over mismatch).
- **Pump servo on the driver's gate.** A servo that held the buffer's driver at a quiescent current left up and down up to 26% apart over the seeds at tt, since its 20 to 30 mV of offset moves a weak-inversion driver's current exponentially. The candidate servo nulls the current through an ideal 50 kohm resistor between the buffer and the dummy node instead, where the same offset is 0.5 uA.
- **Pump servo disturbed by a held pulse.** Connected at all times, the servo pulled the down current from 43.5 to 24.8 uA within 30 ns of dn held on, since it nulled the current that the buffer supplied for the steered source. It is connected only while both currents are parked and holds bias_n on 5 pF otherwise.
- **Pump buffer oscillated through the sense resistor.** With the Miller capacitor on the dummy node, the buffer's loop through 50 kohm and the servo oscillated near 80 MHz. The capacitor returns to the buffer's output, ahead of the resistor.
- **Degenerated pump loads out of headroom.** 500 kohm in the servo, 100 kohm in the buffer's loads and a 4-fin reference tail on 25 kohm each saturated their stage at vdd - 0.15 V or at a seed with ibias near twice nominal. They are 30, 50 and 12 kohm in the candidate.
- **Servo enable left a floating node.** An enable device in series with the servo's tail left a node held only by leakage, and the standby point at ss stopped in its sweep of temperature. The enable is a pass gate at the servo's output.
- **Resistor-set pump fails its standby point at ss.** With en low both sides of the reference amplifier's pair
  are off, so only leakage set bias_p and bias_n, and the nominal pump's standby point at ss stopped in its
  sweep of temperature (model bench at ss). In standby a pmos now holds bias_p at vdd and an nmos holds bias_n
  at ground.
- **Settling run stalled at the first reset pulse.** With the servo's connect gates in the pump the settling run
  stopped on a vanished time step at the first reset pulse after the loop closed, at 5 and at 4 ps (loop bench
  at tt), and ngspice then reports an incomplete or empty netlist, the message the loop bench at ss stopped on
  with the first servo pump. Two stack nodes of those gates had no wire load; with it the settling run goes
  through at 5 ps, and a transistor run now goes again at a finer limit where its step vanishes at a
  breakpoint.
- **Model bench past its time limit with the servo.** With the first servo pump every grid point of a seed's pump
  deck added a parked sweep of temperature, on 233 devices, so a seed took 80 to 90 s and the model bench at
  fast_hot_low passed signoff's 30 minutes. The seed decks now try plain ops at the corner first and run two at a
  time (Seed pump runs' cost), and the bench took 18.5 wall minutes at fast_hot_low on the 285-device pump beside
  four other runs (`signoff sim signoff/crossings.toml model --corner fast_hot_low`), and 20.7 in the clean-clone
  CI on 317ca22.
- **Servo level lifted by vdd at a run's start.** With `hold` and bias_p on capacitors to vdd, a run from uic
  started them 0.7 V above their parked values, since ngspice takes vdd as 0 when it sets a capacitor's
  initial charge, and the loop bench at tt read 52 ps of wander and a 39% step error with the trim off. Both
  capacitors go to ground.
- **Dummy node off vctrl with dn held (open).** With dn held for 60 ns from each seed's parked point the dummy
  node strays up to 92.9 mV from vctrl at tt, 129.8 mV at ss and 68.4 mV at ff (pump hold bench), against 30 mV
  on the weak-inversion pump: the parked up current crosses the bypass to the buffer's sink, the driver's current
  falls to near zero through the buffer's slow first stage, and the buffer's offset adds up to 20 mV. Nine
  attempts are in the design notes (Pump current over mismatch, Dummy node with a source held); the last meets
  30 mV but raises the spur for a reason not yet found, so the block keeps its present form.
- **Pump current slow after en (open).** bias_p slews from vdd at the reference amplifier's 16 uA over 0.5 pF, so
  after standby both currents are still off 9 ns after en rises (pump block deck at tt). A faster amplifier must
  keep its crossover below the resistor node's pole, so a start that holds bias_p through standby is the mend
  to try.
- **Series strings as the pump's reference.** Strings of four 1-fin devices gave Newton a singular matrix at their inner nodes and seeds whose operating point failed. Single instances average as well a device, so the reference is 40 single instances.
- **Down trim railed at ss.** An nmos trim on bias_n had 0.26 V of gate drive at ss and -40 C, so the servo
  ran hold to within 50 mV of vdd and left no reach for the seeds (pump alone, DC points). The trim is a pmos
  from a tail on bias_p, and hold sits at 0.30 to 0.56 V over corners and the window.
- **Servo and buffer offsets between up and down.** With pairs of 8 instances a side and a 20 kohm sense
  resistor, seeds at tt left drive up to 41 mV from vctrl and the servo up to 35 mV from its null, and up and
  down 4 to 7% apart (model bench at tt). The pairs are 16 instances a side, the buffer's loads four, and the
  sense resistor 50 kohm.
- **Window's ends through single steering switches.** With each steering switch one 40-fin device, seed 9's up
  and down currents were 14.6% apart at 0.15 V at ff (model bench at ff), where the down source has little
  headroom and the servo matches the currents only through the parked switches. Each switch is four instances,
  and the worst over the seeds, codes and window is now 6.9%, at slow_hot (clean-clone `.ci/run` on 317ca22).
- **Spur runs stopped on a rounding remainder.** With a 2 uA sink on vctrl (the DAC-leg fault), seed 8 at ss stopped with a time step of 2.5e-24 s at a breakpoint, at whatever stop time it was given, while step limits of 1, 2.5 and 3 ps ran through. The spur bench now runs such a run again at a 1 ps limit; a time step too small of any other size still stops it.

- **Spur runs at a 4 ps step.** To shorten the spur bench we tried a 4 ps step limit in its detector runs. It
  ran twice as fast but moved seed 1's net charge by 5% and its first sideband by 1 dB at typical against 2 ps
  (one detector run at each limit), so the bench keeps 2 ps and saves its time in runs and periods instead.

## Divide-by-M and output buffer
- **No DC operating point.** The TSPC dynamic nodes have no DC path, and neither a shunt resistance nor a larger gmin helped. Every deck with the divider starts from `uic`.
- **Slow output edge.** Stages of 3, 8 and 22 fins gave a 42 ps rise into 60 fF, since the last stage's fanout was 14. Stages of 3, 16 and 60 p fins give 16 ps at typical for 287 uW.
- **First count after reset short.** fb's first edge after div_rst came on input edge M - 2 (M - 3 at M = 16), since reset left the prescaler just before the counter's clock edge, so the loop closed with fb up to 0.78 ns early (wake run on transistors at tt) while the model, counting whole cycles from the release, read a relock of 46 ns. Reset now holds the prescaler in the state just after that edge, and the first count is M at every ratio and point.
- **Counter flipped after the release at ff.** With a held high through reset, a_bar's gate pulled a down to 0.59 V as the release switched a_bar, and at ff and 125 C the counter's first stage leaked high while a was high and flipped c, a first count of M - 3. a now drives the foot of a_bar's stack, and a stays within 0.02 V of vdd.

## Loop
- **Behavioural divider edge too slow for the TSPC detector.** A tanh of six times the sine gave 420 ps edges, the detector double-clocked and the pump ran vctrl to ground. The stand-in's edge is now about 17 ps.
- **Sign check scored a correct loop as wrong.** The first check compared the step of C1's voltage over each reference interval with the phase error. A dn pulse falls before its reference edge, so it landed in the previous interval, and charge moving between C1 and C2 through R masked small pulses. The check now takes the filter's total charge over a window that starts a tenth of a period before the earlier edge.
- **Free-running rings drift between runs.** The pre-run that finds fb's first edge and the main run take different time steps, and their free-running rings drift about 15 ps apart in the 11 ns before that edge. The transistor run's first error therefore misses its aim by that much; the bench prints the error it got.
- **A whole-edge count read a locked loop as 31 and 33 cycles.** In the power bench at typical with the divider at its default trim (`signoff sim signoff/pll.toml power --corner tt`, schematic), a VCO edge sat within 0.6 ps of two reference edges, so the rising edges in each reference interval counted 32, 33, 32, 31 while fb stayed within 22 ps of the reference. The power bench now counts the VCO's cycles by its phase, interpolated between its edges, and takes a cycle as locked within a quarter cycle of N. The loop bench's counts (cycles_min, cycles_max and counts_held, and the grid that the wander is measured against) come from the same phase count, and both benches judge it with one check.
- **Divider slow on its real vdiv at ss.** In the loop bench at ss (`signoff sim signoff/pll.toml loop --corner ss`, schematic, the regulator fed by current and the capacitor trim), the trim search with injection off ended at code 7, the held run found the divider at 0.945 of half the VCO's 7.98 GHz with injection on, and the transistor run counted 33 and 34 VCO cycles a reference cycle while its error grew to 963 ps. At tt the same search also ended at code 7. The cause was the passive spread of the divider's trim capacitors, not vdiv (divider entries). With the pmos-capacitor trim and 15 pass instances the search keeps code 5 at ss and the held run finds the divider at half the VCO.
- **Divider stopped at ff.** In the loop bench at ff the trim search ended at code 5, but in the first held run, with injection on and vctrl held at 0.330 V, the divider's output i crossed mid-supply once and then stayed above it while the VCO ran at 8 GHz, so the bench stopped with no divider edges. The divider's output buffers could not resolve a ring that swings only to vdiv (divider entries). A first-feedback-edge run on the whole deck, run on by hand to 22 ns, showed the divider locked at 3.997 GHz with i swinging only from 0.39 V to vdd, above the 0.37 V mid-supply, so the divide-by-M saw no edges; the divider's sub-deck, with lighter loads on i and q, still counted it. With the skewed buffers the loop bench at ff keeps band 6 and trim 3 and locks: 32 VCO cycles in each of the last ten reference cycles and 4.97 ps of wander.
- **Pump charge at ss swamped the error after the loop closed.** In the loop bench at ss the divider locked (band 3, trim 5, held 0.2972 V at 7.982 GHz) and each of the last ten reference cycles held 32 VCO cycles, but the phase error ran +10.5, -23.4 and then +36.0 ps, and only 6 of 11 cycles moved the filter's charge with the error's sign, so no wander was printed. The filter gained 4.8, 4.6, 3.8, 2.6 and 1.5 fC in the first five cycles whatever the error's sign, where 10 ps of error gives about 0.5 fC. The cause was the pump's down bias, which the loop deck starts cold 9 ns before the loop closes: at ss the down current was 0.1 of 45 uA at 9 ns and took 44 ns to settle, so each reset overlap put up charge only (pump entries). With the Miller-compensated replica amplifier the bench at ss (`signoff sim signoff/pll.toml loop --corner ss`, schematic) kept band 3, trim 5 and pump code 3 and held 0.3135 V, then stopped at its pump run, whose operating point fails at ss with this block and with the one before it (Model bench, pump run). Runs A and B of that bench, run by hand with its codes and held voltage (`closed_loop.step_pair`, 18 cycles, 21 minutes), lock: the error runs +10.3 ps, then up to +59.3 ps at the eighth edge and back to +46.0 ps at the last, every one of the 18 cycles moves the charge with the error's sign, each of the last ten holds 32 VCO cycles, and the wander is 13.2 ps. vctrl ends at 0.330 V, 17 mV above the held voltage, which is the slow pull-in seen in the error: the held run at ss leaves vctrl about that much low (open). fb's move after the 100 ps step peaks at 108.2 ps, against 109.9 ps at tt; with no pump run there is no model and no step_error_pct at ss.
- **Power bench read a locked divider as unlocked.** On 17 vdiv pass instances the power bench at tt kept
  band 4 and trim 1 and stopped: "divider not locked at trim 1 with vctrl held at 0.3361 V" (`signoff run` in
  a clean clone, schematic). In that held run the divider's phase against half the VCO pulled in with a time
  constant near 0.7 ns and settled by about 5.5 ns, so over the counting window from 4 ns the divider ran
  0.26% off half the VCO against a tolerance of 0.1%; from 5 ns it is 0.04% off. The loop bench's held run
  at the same codes read the same and its closed loop locked, since it does not check the held run. Counting
  runs now take an injected divider's frequency from 5 ns; the divider with injection off keeps the window
  from 4 ns, so the trim search is unchanged.
- **Wander withheld from a loop that did not hold the count.** The loop bench printed `phase_wander_ps` only
  when each of the last ten reference cycles held 32 VCO cycles, and stopped when the settling run did not, so
  a loop that cannot lock left no figure and signoff counted no catch; fb's wander alone would also pass a
  divider held at N + 2 by a slip a cycle. The wander is now measured against the ideal count grid and printed
  always (design notes, Closed loop).

## Model bench
- **Regulator noise through the ring's mean resistance.** The regulator feeds the ring a current, so its noise
  is a current into the ring, and the voltage it makes on vring is that current times the ring's small-signal
  resistance, dvring over the ring's current. The noise run loaded vring with the mean vring over the mean
  current instead, about four times larger, and overstated the regulator's term by about that factor in
  amplitude above the decoupling pole. The VCO runs now read the ring's own current through a sense source,
  and the noise run takes the slope of vring over that current at the lock's vctrl.
- **Kicks bunched in phase.** The first impulse-sensitivity run placed its kicks a 32nd of a cycle apart on a
  period taken as 125 ps. The ring held at the mean vring ran at 125.8 ps, and the drift of six cycles a kick
  cancelled the step, so all 32 kicks fell between 0.08 and 0.25 of the cycle and the fitted sensitivity was
  almost constant, which made the flicker term 0.6 us. Each kick now falls a golden share of a cycle after the
  last, which spreads them over the cycle for any period near the one assumed.
- **Divider chirp centred on 8 GHz missed the range.** At trim 4 the divider locks from 6.54 to 8.02 GHz, so a
  chirp that needed lock at its centre found none. The chirp is now one sweep from 0.7 to 1.3 times 8 GHz, and
  the locked stretch gives both edges.
- **Chirp off the divider at ff.** On the new divider the chirp about 8 GHz found the divider locked up to its
  top end at ff, since the divider ran free near 9.4 GHz of input on the vdiv of the VCO deck's stand-in load.
  The chirp is now centred on twice the divider's own frequency with injection off, measured in a short run
  before it, and the divider deck takes vdiv from the regulator at the loop's control voltage instead of the
  stand-in's level.
- **Pump operating point failed at ss.** At ss and -40 C the pump deck's operating points failed in gmin,
  source and pseudo-transient stepping alike, every node NaN: 16 of the 24 current points and one of the four
  standby points, all but those at the top of the window. With an ideal 10 uA bias and the up current on, the
  points converge down to -35 C, and at -38 C fail at 0.15 V. Even at typical the first Newton run fails and
  gmin stepping finds the point. The pump has one operating point there: at ss and -40 C, with the ideal bias,
  transients from a cold start and from every pump node at vdd end at the same point, within 0.1%, at 0.15 V
  with the down current on and at 0.33 V with either on, and that point is the one a shunt of 10 Gohm on every
  node finds. With the dummy
  node's sink fed from ibias instead of the down bias, the points converge, so the loop from the dummy node
  through the down-current amplifier back to the dummy node's sink defeats Newton from a cold guess. Shunts
  spoil the leakage figures, 0.144 against 0.011 nA at mid-window. Each operating point is now the last of a
  DC sweep of temperature from 25 C in 5 C steps, which converges at every point; the noise run starts from
  the sweep's solution by node sets, and the detector run starts with uic from the pump's parked point. The
  model bench at ss now runs to the end (below).
- **No cold start or relock at ss.** In the model bench at ss the divider on its vdiv locks from 6.50 to 7.08 GHz of input at trim 4, so the model's divider sits 18.6% slow, beyond the trim's reach, and no ratio locks (`signoff sim signoff/pll.toml model --corner ss`). This is the divider's slow vdiv at ss, under Loop. With the divider's device trim and 15 vdiv pass instances the model bench at ss locks every ratio: cold start 1.658 us and relock 46 ns (`signoff sim signoff/pll.toml model --corner ss`, model).
- **Slow bands at ss.** The band run asked for 4 cycles within 1.3 ns, and at ss, where band 0 runs at 3.5 GHz
  and band 15 near 0.9 GHz, the bench failed as if a simulation had. Two cycles are enough for a
  deterministic run, and bands from the first that runs fewer are left out, since they are far below 6 GHz.

- **VCO runs on the old injection load.** The decks had gone back to a 12-fin nmos into 2 kohm as the divider's
  injection load, since the divider's NOR gates failed the operating point at ss. That failure was the output
  buffer's (see VCO, regulator and bias), so the VCO runs take the NOR gates again, with the buffer held at
  the ring's start as in the tuning deck.
- **Unity-gain frequency above 14 MHz at ff.** With a pump floor of 40 uA every band that ff uses took code 0,
  and eight of its ten loops still crossed between 14.04 and 15.01 MHz (N = 24, band 11 the highest). Kvco at
  those loops is 4.6 to 5.8 GHz/V against 3.5 to 5.0 GHz/V at typical, and Icp R at code 0 is about 14% above
  typical. The DAC's base leg is now 4 fins instead of 5, so code k gives 32 + 8k uA. The pump deck gives 33.4
  and 150.3 uA at codes 0 and 15 at tt, 46.7 and 205.6 uA at ff and 25.6 and 115.4 uA at ss (mid-window, mean
  of up and down, `python3 -m sim.deck benches/cp.sp`). With the table unchanged, ff crosses at 11.08 to
  12.23 MHz with 61.9 degrees or more, and tt at 7.22 to 10.52 MHz with 65.5 degrees or more (`signoff sim
  signoff/pll.toml model --corner ff` and `--corner tt`, schematic and model).
- **Pump table pinned between ss and ff.** Bands 5 to 7 serve ss at N = 24 to 28 and ff at N = 30 and
  32. At one code, ff's loops in those bands cross 1.9 times as high as ss's, and with Icp = 32 + 8k uA a code
  step at the floor raised the current 1.23 times, so those bands kept code 0: code 1 put ff's band 5 at N = 32
  at 14.05 MHz (model bench at ff), and code 0 left ss's band 5 at N = 28 at 5.98 MHz, below the 6 MHz row
  (model bench at ss). The DAC's step is now 4 uA (Detector, pump and filter), and `python3 -m sim.bands
  --model` on the model bench's logs at tt, ss and ff gives code 1 (36 uA) for bands 5 to 7, code 3 for band 4
  and code 5 for bands 0 to 3. The model bench (`signoff sim signoff/pll.toml model --corner C`, schematic
  and model) then crosses at 7.97 to 11.42 MHz at tt, 6.64 to 9.03 MHz at ss and 10.95 to 12.96 MHz at ff: the
  lowest loop (ss, band 5, N = 28) is 1.11 times the lower limit and the highest (ff, band 7, N = 30) 1.08
  times under the upper. No step would do much better: with any current in each band, band 7's own spread
  between ss and ff, 1.91 times, leaves at best 1.11 times at each limit, and a 2 uA step would still give band 7
  36 uA.
  With the new codes at 8.0 GHz (3, 5 and 1) the loop bench still locks at tt, ss and ff, with 6.47, 11.03 and
  5.89 ps of wander and step errors of 4.24, 10.35 and 1.16% (`signoff sim signoff/pll.toml loop --corner C`,
  schematic and model).
- **Operating points of bias and regulator at ss.** The model bench's runs at ss failed their operating point
  with a time step too small at the bias block's half-supply node, at band 7 and 0.15 V in one run and in the
  divider's run in another, the same family as the single-band failures under VCO, regulator and bias. The
  divider's runs now start from rest with uic, as from a supply step, and settle for 5 ns before they are read;
  the bench then runs to its end at ss (`signoff sim signoff/pll.toml model --corner ss`, schematic and model).
  The gain runs still start from their operating point.
- **Seeds' pump points stopped at 125 C.** At slow_hot and fast_hot_low the sweep of temperature from 25 C stopped on some seeds' bias (seeds 9 and 10 at slow_hot, 9 at fast_hot_low), since the seeds start from the nominal pump's solution at the corner's temperature, which is a poor guess at 25 C. Where the sweep stops, an op at the corner from that solution, with ngspice's stepping, now follows; it converges on every seed there and agrees within 0.1 uA where both converge. Plain ops by Newton alone now come before the sweep (Seed pump runs' cost).
- **Seed pump runs' cost.** Each seed's pump deck took every point as the last of a sweep of temperature from
  25 C, 14 temperatures a point at ss and 21 at ff, and the ten decks ran one after another: 161 of the bench's
  494 s at ss and 61 of 401 s at ff (`signoff sim signoff/pll.toml model --corner C`, schematic and model). The
  decks now take plain ops at the corner from the nominal pump's parked solution first, by Newton alone, and
  fall back as a whole to the sweep, then to ops with ngspice's stepping. At ff nine seeds converge that way and
  the seeds take 18 s; their currents agree with the sweep's within 0.06% and their leakage within 0.5 pA, and
  the loop rows move by 2e-4 of their value at most. At ss Newton from that solution fails on 2 to 14 of each
  seed's 16 points, so every seed falls back to the sweep and pays about 2.5 s for the try. ngspice's stepping
  there takes up to half a minute on each point it fails, and fails on six seeds; where it converges it gives
  the sweep's currents within 0.05%. At typical every point was already a plain op, and nothing changes. The ten
  decks run two at a time (`--workers`), which halves the seeds' wall time. On the resistor-set pump the plain
  ops fail on every seed at ss and ff alike, so there the try only costs its few seconds.
- **Model bench stopped on a pump of the wrong sign.** With the down steering pair swapped the mean pump current
  came out negative, the loop analysis refused it and the bench stopped without a figure, which sign-off
  counts as no catch. The analysis now carries the wrong sign as 180 degrees of lag, a loop without margin
  takes the free-running ring's jitter, and a model run that does not settle prints the time it watched plus
  its 8 us lock wait, so every row fails with a figure (Faults, in the design notes).
- **Forced band step past the VCO model's range.** At fast_hot_low the acquisition after the forced step took
  vctrl to 0.045 V and 0.632 V, past the model's range of 0.1 V beyond the measured window, so three ratios
  gave no figure. A fit spread over added points at 0.05 V and vdd - 0.05 V moved the model's counts at the
  presets by up to a count and lost band 6 at slow_hot, N = 24 (cold start 2.486 against 1.998 us). The fit
  stays the window's, and its range reaches the added points where it holds within a band step there.
- **Loops the logic cannot pick.** The model bench took every bracketing band that reaches the target inside
  the control window as a loop, so slow_hot's lowest, 2.94 MHz at 0.509 V, lay above the reach check's high
  preset, where the logic steps to the next band. The bench now takes a band only where its counts can pass the
  reach check.

- **Ring's impulse sensitivity bunched at (ff, 0.70 V, -40 C).** The kicks step by a golden share of the nominal 125 ps cycle, but the ring there ran at 125.96 ps, which made the step a third of a cycle: the kicks' phases fell in three groups, and the six-harmonic fit put 83.3 ps of jitter on the ring's devices, against 0.99 ps at ff (`signoff sim signoff/pll.toml model --corner ff --at vdd=0.70 --at temp=-40`). The fit now refuses phases that leave a gap over a twelfth of a cycle, and a run that leaves one kicks again on the ring's measured period.
- **Relock judged from the ring's kept phase.** The VCO model kept its phase through standby, so every relock started in phase and the mended divider's worst start was never seen. The model's ring now restarts at a phase the bench sets, and the relock is the worst of eight.

## Divider bench
- **Last trim code read as unlocked.** The first trim run ended at the end of code 7's hold, and a code was judged by the phase interpolated at the ends of its window, which for code 7 lay past the last edge, so code 7 never locked. The run now goes 0.1 ns past the last hold, and each code is judged over the edges inside its window, which must span it but for an output cycle at each end.
- **Chirp reading lags the edges by half the range.** On Adler's equation with the 4.6% half range measured at tt, the reading of a swept divider lags its static edges by 64% of the half range at a 12 ns sweep and still 24% at 96 ns, since the divider's time constant grows near its edge. A sweep slow enough for a small lag would cost over ten times the CPU. The bench reads the edges at 12 ns and removes the lag that the same reading shows on Adler's equation at the same rate; against a 48 ns sweep the corrected edges agree within 8% of the half range (`doc/divider.md`).
- **Lock threshold too close to the locked drift.** At 0.1 output cycle a nanosecond, the phase's drift inside the locking range at ff (band 7, mid-window) crossed the threshold for 0.5 ns and split the down sweep's locked stretch, so the point read as no lock, and at vdd - 0.15 V the corrected high edge moved by 300 MHz between thresholds of 0.1 and 0.15. The threshold is 0.15; from 0.15 to 0.2 the corrected edges move by under 10 MHz.
- **Time step too small at 4 ps.** The divider deck at a 4 ps maximum step stopped at 77 ps with the time step too small at the bias block's half-supply node (tt). On the stand-in for the bias and regulator the trim run stopped 1.2 to 2.0 ns in with the time step too small at vdiv (tt), while 3 and 3.3 ps ran. It runs at 2.5 ps.
- **Trim code inside a run read as unlocked.** At ff, seed 10, band 6, the trim run read codes 1 and 3 to 5 as locking but not code 2, because code 2, entered from the slipping code 1 near the unstable phase, took 1.35 ns to lock against the 0.75 ns that its 1.75 ns hold leaves before the judged window, so the bench kept code 4 where the logic, which gives each code 16 ns, keeps code 3. Each code that did not lock and sits inside or next to a run of locking codes now runs again alone from rest for 4.0 ns, 2.5 ns of it to lock against the slowest 2.44 ns we found after a step there, and ff now reads 2.03 (`doc/divider.md`, "The trim's holds").
- **Bench over its CPU budget (open).** On the first divider the bench cost 45 CPU minutes at ff (`signoff sim signoff/pll.toml divider --corner ff`, schematic), where 25 chirps of 26.5 ns each swept from 15% below f_vco to 15% above and back, and each of 15 trim runs held a code for 2 ns. Most of each chirp was spent sweeping towards the range or across it twice. Each edge now takes its own run, which holds f_vco, where the kept code locks, for 1 ns and sweeps away from it by 12% at the same rate, 6.3 ns a run; the trim holds each code for 1.75 ns. On the present blocks, where every band now runs its six edge runs, the bench cost 31.7 CPU minutes at tt and 31.5 at ff (same command), against the limit of 20; the seeds are half of it. Device evaluation sets the cost, since 99% of a divider run's time points sit at the 2.5 ps maximum step. The divider now runs on a stand-in for the bias and regulator, their 15 vdiv pass devices with the gate held at its level in the VCO run (160 devices against 191), which cut a trim run from 23.3 to 17.3 CPU seconds and an edge run from 11.8 to 8.2, and agrees with the bias and regulator within 0.3 MHz on every edge at tt, ss and ff (divider bench notes, The stand-in against the bias and regulator). A band's later points start a side whose range reached past 12% over 18% at once. The bench then cost 17.5, 16.3 and 17.2 CPU minutes at tt, ss and ff (same command, two at a time beside other benches, load averages of 6 to 10); the same deck's CPU time nearly doubles from one run beside it to a load average of 7. Still open against the plan's 10 minutes: the 15 trim runs of 14.6 ns and 50 edge runs of 6.3 ns are what the row measures, and the 30 static band switches are devices of the divider, which the bench takes as it is.
- **Trim windows too short for a slow output.** With codes held 1.5 ns and judged over 0.75 ns, a window of a 3 GHz output held two rising edges, and a code needed three, so locked codes read as unlocked and the runs of locking codes broke up (tt, band 9: codes 1, 3 and 5 only). The holds are 1.75 ns, judged over 1.0 ns, and two edges judge a code.
- **Edge run's operating point failed at ss.** At ss in band 3 at mid-window with code 5 held static, ngspice stopped at the initial time point with the time step too small at the bias block's half-supply node, at 2.5 ps and at 1 ps, and the trim run of seed 10 failed the same way at vctrl and 0.5 mV above it, so the ss run printed no figures. The node that ngspice names changes from deck to deck (the bias's half-supply node, the regulator's gate, vdd, inj). The cause is the divider: its operating point alone, on an ideal vdiv, failed too, and so did 6 of 88 stand-in decks at ss (band 3, nominal and ten seeds, every static code), each after a singular matrix at the internal nodes of the trim's pmos capacitors, whose source and drain share a node, and failed gmin and source stepping. A start from rest with uic runs, but leaves the band capacitors' plates to charge through their 1 Mohm resistors for nanoseconds, which moved an edge by 7% of the half range against a settled deck at tt. Every divider run now gives each node 100 pS to ground (rshunt = 1e10); all 88 decks then found their operating point, and at tt the edges moved by under 0.5 MHz. The retries from code 0 and at vctrl + 0.5 mV are gone. The ss run now runs and prints every band, point and seed; it prints no lock_ratio, since band 7's trim locks at all eight codes and raises ratio_fail.
- **vdiv far from its level at the start of a run.** With the ring at rest in the operating point, vdiv sat about 100 mV above its level with the ring running (0.565 against 0.45 to 0.46 V at ss, band 3), and it settles with a time constant of about 0.7 ns at ss, so the 1 ns hold ended with vdiv still moving and the sweep read the edges on a drifting supply. Started from rest, the stand-in's vdiv was 12 mV low at the end of the hold, and its edges at ss moved by up to 20% of the half range against a deck that had settled 4 ns longer. Each run now holds vdiv at its level for the operating point: the trim run at the VCO run's level, and each edge run at that level moved by the trim run's own level at the kept code, which puts it within about 1 mV of where it settles.
- **Ring current sensed twice.** The model's VCO circuit gained its own sense source on vring, and the bench's VCO deck added a second of the same name, so ngspice stopped before the VCO ran. The bench takes the model's circuit and sense as they are.
- **Single codes dropped from a run of locking codes (open).** After a trim change the trim run holds each
  code for 1.75 ns and judges it over the last 1.0 ns, which is short against the divider's locking time at
  ss: on the divider with the vdiv-gated steady tail, ss code 1 read 0.86 of half the VCO and tt band 6
  code 2 read 0.88 inside runs of codes that lock on either side (divider bench, schematic). A dropped code
  splits the run that the logic takes the middle of. At ss such a split is all that kept every code of a
  band from locking in one run. Holds long enough for the slowest corner's locking time are the mend; they
  cost CPU that the bench does not yet have.
- **Divider offset spread over process, supply and temperature.** At trim 4 the divider's free-running offset
  against the VCO spanned 17.3 points over the 27 points of `make divider-pvt`, since at the same band step it
  carried a larger share of ideal capacitance than the VCO, and its trim held about ±4 points with three codes
  locking. Pmos capacitors for a quarter of each band bit, 4-fin latch devices, a 4-fin steady device, trim
  capacitors 2.5 times as large and 48 stacked vdiv pass legs now null the process term and hold about ±9
  points at most of the sweep's rows (divider notes, The trim centred on the spread).
- **Chirp span too short for the wider range.** With the half range at 9.5 to 14%, seeds at tt and ss and
  band 8 at tt read past the 18% wide span and gave no figure. The first run now sweeps 15% and the wide run
  30%.
- **Kept code a code slow (open).** On the centred trim 27 of 30 mid-window tracking errors are positive, up to
  +5.5%, since the 1.0 ns judge reads a code that slips every 3 to 10 ns as locking at the slow end of a run
  (48 ns holds at tt). Reading each end of the run again by one chirp (`--ends`, outside CI) matches the 48 ns
  holds at all 14 codes tried, but leaves two of CI's seeds at ff with two locking codes and ratio_fail, so CI
  keeps the short judge until the trim holds under it (Divider bench, With the ends read again).
- **Edge run's operating point at slow_hot (open).** At slow_hot band 2's down chirp at 0.15 V stopped at its
  initial time point at 2.5 ps and again at 1 ps, after gmin stepping past a singular matrix at the internal
  drain nodes of the band bits' pmos capacitors, whose source and drain share the bit's node. The tt, ss and ff
  runs and (ff, 0.70 V, -40 C) ran every edge; the mend is not yet found.
- **Divider edge run's operating point at ss (merged netlist).** In the clean-clone run on 73ed343 band 4's down chirp at mid-window stopped at its initial time point at 2.5 and at 1 ps, its operating point putting 8.6e18 A through a supply, so the divider bench gave no `lock_ratio` at ss. A band's run that stops twice now runs a third time on the netlist as drawn, which left lock at the same time as in the clean-clone run on 40e4c13 (Divider bench, The divider deck).

- **Divider stuck in one seed's chirp at (ff, 0.70 V, -40 C) (open).** On the present divider seed 7's down
  chirp at mid-window and code 3 ran with i stuck high for 11.3 ns, its node x held at -43.75 mV while xb moved,
  after two singular-matrix warnings, so the bench gives no lock_ratio there (pending list, divider_fast_cold).
  The same seed's trim run locked codes 1 to 6, and whether the chirp's start or the divider is at fault is not
  yet found.

## Control logic and its model
- **Beat case lost lock before its window.** With the model's pump on the 32 uA floor, the logic bench's beat_250mhz case, which drifts the free divider to 16/17 of half the VCO over 150 reference cycles, lost lock before the periodic window (`signoff run`, logic bench, 4 failed checks): the loop on the model could not follow that frequency ramp inside the lk window. The drift now takes 200 of the 256 cycles between windows, and the case passes; a drift from temperature is far slower than either.
- **Retry on alternating bands.** The first ratio rule compared a failed closed-loop window with the last failure's band and m only. With the divider tracking vctrl worse than the VCO, the search kept band 5 and then band 4, whose mid-window counts sit either side of the target, so a search that alternates would never raise ratio_fail. The logic now keeps every band whose window failed since the last register write, and a second failure at any of them raises ratio_fail.
- **Pump charge booked at the pulse's end.** The pump model added a whole up pulse to the filter in the step where it ended, so a saturated 4 ns pulse arrived as four times its current in one 250 ps step. In the lock-loss case vctrl overshot to the rail and the VCO's range assertion fired. The pump now books the charge of a running pulse at every step.
- **Register write lost after reset.** A write in the cycle after rst_n rose was dropped, because the reset synchroniser holds the logic for two more cycles. The bench waits three cycles before its first write; the register map notes the rule.
- **Forced band step found no band at the typical fit.** The model bench top's `+band_step=1` first moved the kept band to a neighbour whose preset span missed the target, but with the model bench's typical fit band 5 reaches the target and band 3's low count sits within a count of it, so no neighbour qualified and the run failed. The top now moves to the nearest band that misses the target by more than a count next to one that reaches it, band 6 from band 4 there, and the logic steps once, to band 5.
- **Bench forces on the model's nets.** The first dead-divider case forced pll_model's divider frequency and coh, which Icarus refuses at elaboration for a variable that a module output drives, and Icarus takes a force of a real by an expression at its value once. The case now forces the divider and check divider models' own variables, and the wrong-ratio case runs the divider at a quarter of the VCO through its mismatch instead.

## Logic layout
- **Derate lost after synthesis.** The first SDC set the 5% derate itself, but the flow's write_sdc leaves derates out of every SDC it writes, so placement, the clock tree and routing repaired timing without it. The derate now sits in `flow/derate.tcl`, which every step that repairs timing and the slack report source.
- **Slack by corner.** This OpenROAD's report_worst_slack takes no corner, so a first slack report stopped at its first call. The report now takes report_checks with -scenes and -format slack_only at each corner and the bench takes the worst path group.

## Crossings
- **Loop bandwidth below 6 MHz hot.** With the pump code chosen by band alone, the model bench crossed at 2.94
  to 5.93 MHz at slow_hot and down to 5.12 MHz at fast_hot_low, since the ring's gain falls hot while a band
  serves different ratios at each point. The logic now picks the code from the band and a gain class read from
  the reach check's 64-cycle counts (design notes, Loop gain calibration), and both crossings are signed off in
  their own configuration.
- **Coherence deck stopped at fast_cold.** The chkdiv deck stopped 32 ps after chk_en rose, at 8.03 ns, with
  the time step too small at coh_clr. A chk_en edge of 0.2 ns instead of 30 ps moved the stop to 8.78 ns; a
  maximum step of 1 ps instead of 1.5 ps runs through. The deck runs at 1 ps.
- **Coherence deck took ss's setting at fast_hot_low.** The deck chose its divider setting by the supply, so
  fast_hot_low (ff, 0.665 V) took ss's vdiv of 0.485 V in band 4, and the divider ran free at 6.00 GHz through
  every window: 548 and 537 sample changes and both flags set while it should have been locked (chkdiv deck at
  fast_hot_low). The passive spread, which every corner and crossing pairs with its process, now picks the
  setting, so fast_hot_low takes ff's band 8 at 0.435 V. There the divider runs at 4.11 GHz in the locked
  window and does not lock to half the 8 GHz input (59 and 32 changes), as at ff (No locked window at ff,
  above); the off-frequency and beat windows work.
- **Coherence deck's fixed drive at the edge of the locking range.** In band 8 at fast_hot_low the divider with
  5-fin steady devices gated by en ran free at 4.36 GHz, so the fixed 8 GHz drive lay 8.3% below twice that,
  past the edge where the divider pulled in or held lock, between 8.0 and 8.2 GHz (short runs of the deck's
  circuit, schematic); the 4.11 GHz of the locked window was the pulled divider's mean frequency, not its
  offset. The deck now measures the divider's free-running frequency with injection off, runs the oscillator
  stand-in and the drive at twice it and the reference stand-in at the oscillator's frequency over 2 x M, and
  every window works at typical and the four crossings on the divider before the trim was centred (Crossings,
  chkdiv); on the centred divider the deck's band and vdiv run it free at 2.63 to 2.99 GHz, so its setting is open.
- **Divider deck's operating point failed at fast_cold.** The ilfd deck's free-running runs at trim codes 5
  and 6 found no operating point at fast_cold: gmin, source and transient stepping failed with a singular
  matrix at the trim devices' nodes, ngspice carried on at code 5 and stopped at code 6 with a time step too
  small at inj. The free-running runs now start from uic; from uic and from the operating point the
  frequencies agree within 0.04% at codes 0, 4 and 7 at tt and codes 4 and 5 at fast_cold (short runs of the
  deck's free-running section). The off-ramp and chirp runs keep their operating point, since from uic the
  chirp's source stopped at the first time point.
- **Pump deck's high preset stopped at typical_cold.** With the 4 uA step the pump deck's preset run at code
  3 stopped at 50.02 ns, as the preset bits rose, with the time step too small at ibias (`python3 -m sim.deck
  benches/cp.sp --corner typical_cold`). A 0.5 ns edge on the bits stopped the same way; a maximum step of
  20 ps instead of 0.1 ns runs and settles at 0.4995 V (the preset run alone). The preset runs use 20 ps.
- **Pump deck's high preset stopped at (tt, 0.70 V, -40 C) (open).** At that point, which is typical_cold's
  process, supply and temperature on tt's header, the same run stopped at 50.0014 ns on a step of 2.5e-23 s at
  ibias, a rounding remainder at a breakpoint, and the deck's other runs went on (`python3 -m sim.deck
  benches/cp.sp --corner tt --at vdd=0.70 --at temp=-40`). A retry at a finer step limit, as the benches' own
  transient runs do, is the mend; the deck's control language cannot catch the stop, so it needs the run split
  out of the deck.
- **Ring's current leaned on its resistors.** At slow_cold_passives_low vring pinned at 0.475 V and the bands
  lost their span, and at fast_hot_passives_high vring sat near 0.31 V, op stopped switching and the fastest band
  topped out at 7.74 GHz, since a fifth of vdd taken off the replica's voltage doubled the resistors' spread
  where they move against the devices. The current is now the replica's voltage over the resistor, with 9 x 32
  pass devices and op's first stages fed through 5 fF, and both crossings cover 6.0 to 8.0 GHz and lock (design
  notes, Passives against transistors).
- **Divider kept codes a step low with the resistor-set ring.** On the resistor-set ring with 4-fin steady
  devices the divider bench read 2.00 at tt (seed 7) and 1.23 at ff (band 9), where a code slipping at the slow
  end of a run, which the bench's 1.0 ns judge takes as locking, moved the kept code a step low. 3-fin steady
  devices widen the half range to 11 to 18%, and 17 of the 72 vdiv legs with a 2-fin upper device add about 5%
  to the divider's current to centre the kept codes (divider notes, With the ring set by its resistor).
- **Bottom of each band flat at ss and cold.** In the first attempt's regulator the pmos control branch fed
  sense, 0.49 V at slow_cold_passives_low, left saturation below about 0.21 V of vctrl, and band 10's loop at
  N = 30 crossed at 3.5 MHz. Feeding the middle of the sense resistor gave the branch twice the headroom and
  the loops 6.57 MHz or more.
- **Slowest bands' loops under 6 MHz at slow_cold_passives_low.** With control resistors of 2.36 and 2.2 kohm
  on the resistor-set ring, the loop at N = 24 in band 14 crossed at 5.22 and 5.89 MHz on the pump's largest
  code. Control resistors of 2.05 and 1.025 kohm raise Kvco by about 6%, and the loops there cross at 6.31 MHz
  or more (model bench).
- **Divider seeds drawn anew by a regulator change.** With 72 divider legs the divider bench draws every
  divider offset anew, since the regulator's legs come first in its draw; on the first regulator of that size
  seed 7 at tt read 1.86. The divider is judged on the new draw.
- **lk window too wide at fast_hot_passives_high.** The pfd deck's lk read 1 at 350 ps of lag there, since the
  samplers' delays were resistors into nmos gates, which offset each other only where slow devices come with
  high resistors. Each delay is now a long-channel inverter into a 128-fin nmos gate, and the window's edge lies
  between 225 and 275 ps at all seven points (pfd deck).
- **Divider's run stopped at its first time point.** A seed's chirp at ss (seed 2, band 3) stopped after a
  singular matrix at a band device's internal node, at 100 pS to ground and again at a 1 ps step. A divider run
  that stops so runs once more with 1 nS to ground, with which the same deck ran.
- **Kick run's step vanished at a breakpoint.** The model bench's impulse-sensitivity run at
  slow_cold_passives_low on the second attempt's regulator stopped on a step of 1.25e-24 s at a kick's start, a
  rounding remainder. A kick run that stops so runs again at a step limit of 0.8 ps instead of 1 ps.

## Planted faults and datasheet
- **DAC-leg fault left a node floating.** The first version of the spur fault moved the drain of the code-0 leg onto vctrl, which left that leg's node on a switch alone, and the nominal pump points at ss stopped in their temperature sweep. The fault now moves one instance of the DAC's base, whose node keeps seven others.
- **Preset-switch fault spread too far.** A preset switch left on ties vctrl to the dummy node, so its leak follows the buffer's offset: some seeds at ss and ff needed more than a quarter period of static offset and the spur bench stopped. It is not a fault of the project.
- **Spur bench stopped under the down-pair fault.** With the down steering pair swapped the up point reads
  -36 to +25 uA over the seeds and the down point a few tens of picoamperes, and the bench stopped on a pump
  current that is not positive, so signoff saw a crash and counted no catch. A loop that cannot lock now gives
  the spur of the ripple that no offset cancels, held at 0 dBc at least: +17.87, +15.52 and +19.45 dBc at tt,
  ss and ff (Reference spur and mismatch, Faults).
- **Datasheet test behind its template.** The clean-clone run on d691dc1 failed in the unit tests, because the template gained the ss and ff tuning plots while the test's list of images did not. The test lists all six now.

## Sign-off runs and CI time
- **Split benches starved the single chains.** With the model and spur benches running five decks at a time and signoff's eight bench slots, the loop benches queued until 16 to 21 minutes in and the divider benches took 32 wall minutes for 12 to 13 CPU minutes, so the benches' stage took 48 minutes (clean-clone `.ci/run` on 4134b86 with up to five other simulations beside it, stopped in its faults stage). Every bench now starts at once and the split benches give way to the others (CI time).
- **Background workers stalled their own bench.** Running every worker but one at a niceness of 15 let the loop and divider benches keep their cores, but each model bench waits for all its VCO decks, so at 32 minutes no model bench had passed its oscillator step (clean-clone `.ci/run` on 9a07232, stopped, with the faults of the run before it, stopped by hand, still running beside it). The model and spur benches now run whole at a niceness of 10.
- **Model bench timed out at fast_hot_low.** After the divider deck grew from 162 to 301 devices, the divider benches took 28 to 34 CPU minutes a corner, and the model bench at fast_hot_low, waiting at its niceness of 10 behind them, passed its 60 minutes in a clean-clone CI run on ca1f059 (58.6 minutes in the local run on 40e4c13, for 24 CPU minutes of its own). The benches now simulate the merged netlist, which halves the divider bands' runs and shortens every deck of the pump, regulator and divider (Merged netlists).
