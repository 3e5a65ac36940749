Drain capacitance without and with source and drain junction areas
.include header.spice

* The kit gives no extraction rule for junction areas. We size each source and drain as the ACTIVE
* rectangle between two gates: nfin fin pitches wide and one gate pitch less the gate length long,
* with its whole perimeter, since the cards leave the gate-edge sidewall (cjswgs) at zero.
.param fpitch=27n lsd=34n
.param pct=0
.param area1={1*fpitch*lsd} perimeter1={2*(1*fpitch+lsd)}
.param area8={8*fpitch*lsd} perimeter8={2*(8*fpitch+lsd)}

* SUPPLY AND DRAIN BIAS
* pct is the drain junction's reverse bias in percent of vdd, gates hold both devices off
Vsupply vdd 0 {vdd}
Vreverse nreverse 0 {pct/100*vdd}
Epreverse preverse vdd nreverse 0 -1

* NMOS
Vn1_bare dn1_bare nreverse 0 ac 1
Vn1_areas dn1_areas nreverse 0 ac 1
Vn8_bare dn8_bare nreverse 0 ac 1
Vn8_areas dn8_areas nreverse 0 ac 1
Nn1_bare dn1_bare 0 0 0 nmos_lvt l=20n nfin=1
Nn1_areas dn1_areas 0 0 0 nmos_lvt l=20n nfin=1 asej={area1} adej={area1} psej={perimeter1} pdej={perimeter1}
Nn8_bare dn8_bare 0 0 0 nmos_lvt l=20n nfin=8
Nn8_areas dn8_areas 0 0 0 nmos_lvt l=20n nfin=8 asej={area8} adej={area8} psej={perimeter8} pdej={perimeter8}

* PMOS
Vp1_bare dp1_bare preverse 0 ac 1
Vp1_areas dp1_areas preverse 0 ac 1
Vp8_bare dp8_bare preverse 0 ac 1
Vp8_areas dp8_areas preverse 0 ac 1
Np1_bare dp1_bare vdd vdd vdd pmos_lvt l=20n nfin=1
Np1_areas dp1_areas vdd vdd vdd pmos_lvt l=20n nfin=1 asej={area1} adej={area1} psej={perimeter1} pdej={perimeter1}
Np8_bare dp8_bare vdd vdd vdd pmos_lvt l=20n nfin=8
Np8_areas dp8_areas vdd vdd vdd pmos_lvt l=20n nfin=8 asej={area8} adej={area8} psej={perimeter8} pdej={perimeter8}

.control
* CAPACITANCE AT 1 GHZ
* A source's current flows from its plus node through itself, so a capacitive load draws -j w C.
foreach pct 0 50 100
  alterparam pct = $pct
  reset
  ac lin 1 1g 1g
  let scale = -1e15 / (2 * pi * 1e9)
  foreach device n1 n8 p1 p8
    let bare = imag(i(v{$device}_bare)) * scale
    let areas = imag(i(v{$device}_areas)) * scale
    let added = areas - bare
    echo "cdrain_{$device}_bare_r{$pct} = $&bare"
    echo "cdrain_{$device}_areas_r{$pct} = $&areas"
    echo "cjunction_{$device}_r{$pct} = $&added"
  end
  let nfin_step = (imag(i(vn8_areas)) - imag(i(vn8_bare)) - imag(i(vn1_areas)) + imag(i(vn1_bare))) * scale / 7
  let pfin_step = (imag(i(vp8_areas)) - imag(i(vp8_bare)) - imag(i(vp1_areas)) + imag(i(vp1_bare))) * scale / 7
  echo "cjunction_per_fin_n_r{$pct} = $&nfin_step"
  echo "cjunction_per_fin_p_r{$pct} = $&pfin_step"
end
.endc
.end
