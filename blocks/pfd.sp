.subckt pfd ref fb en up upb dn dnb lk vdd vss
* UP FLIP-FLOP
* The output node holds dynamically while ref is low, for at most one reference period.
Nup_set_p1 up_x_top reset vdd vdd pmos_lvt l=20n nfin=2
Nup_set_p2 up_x ref up_x_top vdd pmos_lvt l=20n nfin=2
Nup_clear up_x reset vss vss nmos_lvt l=20n nfin=2
Nup_hold up_y up_x vdd vdd pmos_lvt l=20n nfin=2
Nup_eval_n1 up_y up_x up_y_low vss nmos_lvt l=20n nfin=2
Nup_eval_n2 up_y_low ref vss vss nmos_lvt l=20n nfin=2

* DOWN FLIP-FLOP
Ndn_set_p1 dn_x_top reset vdd vdd pmos_lvt l=20n nfin=2
Ndn_set_p2 dn_x fb dn_x_top vdd pmos_lvt l=20n nfin=2
Ndn_clear dn_x reset vss vss nmos_lvt l=20n nfin=2
Ndn_hold dn_y dn_x vdd vdd pmos_lvt l=20n nfin=2
Ndn_eval_n1 dn_y dn_x dn_y_low vss nmos_lvt l=20n nfin=2
Ndn_eval_n2 dn_y_low fb vss vss nmos_lvt l=20n nfin=2

* OUTPUT DRIVERS
Nup_inv_p up up_y vdd vdd pmos_lvt l=20n nfin=4 $ 40-fin pump switches
Nup_inv_n up up_y vss vss nmos_lvt l=20n nfin=3
Nupb_inv_p upb up vdd vdd pmos_lvt l=20n nfin=4
Nupb_inv_n upb up vss vss nmos_lvt l=20n nfin=3
Ndn_inv_p dn dn_y vdd vdd pmos_lvt l=20n nfin=4
Ndn_inv_n dn dn_y vss vss nmos_lvt l=20n nfin=3
Ndnb_inv_p dnb dn vdd vdd pmos_lvt l=20n nfin=4
Ndnb_inv_n dnb dn vss vss nmos_lvt l=20n nfin=3

* RESET AND ENABLE
Nboth_p1 both_b up vdd vdd pmos_lvt l=20n nfin=1
Nboth_p2 both_b dn vdd vdd pmos_lvt l=20n nfin=1
Nboth_n1 both_b up both_low vss nmos_lvt l=20n nfin=2
Nboth_n2 both_low dn vss vss nmos_lvt l=20n nfin=2
Nearly_p1 early both_b vdd vdd pmos_lvt l=20n nfin=1
Nearly_p2 early en vdd vdd pmos_lvt l=20n nfin=1
Nearly_n1 early both_b early_low vss nmos_lvt l=20n nfin=2
Nearly_n2 early_low en vss vss nmos_lvt l=20n nfin=2

* RESET DELAY
* Two slow inverters stretch the reset so both pump switches turn fully on, which removes the dead zone.
Ndelay_p1 early_b early vdd vdd pmos_lvt l=40n nfin=1
Ndelay_n1 early_b early vss vss nmos_lvt l=40n nfin=1
Ndelay_p2 reset early_b vdd vdd pmos_lvt l=40n nfin=2
Ndelay_n2 reset early_b vss vss nmos_lvt l=40n nfin=2

* LOCK SAMPLING DELAYS
* Each delay is a long-channel inverter into an nmos gate, with no resistor, so the window does not move with
* the passives. The inverter's current falls where the gate's capacitance falls, at the slow corners, and the
* window stays within 225 to 275 ps at every corner and crossing.
Nref_delay_p1 ref_rc ref vdd vdd pmos_lvt l=100n nfin=1
Nref_delay_n1 ref_rc ref vss vss nmos_lvt l=100n nfin=1 $ sets the window with the 128-fin gate
Nref_delay_cap vss ref_rc vss vss nmos_lvt l=40n nfin=128
Nref_delay_p2 ref_late ref_rc vdd vdd pmos_lvt l=40n nfin=1
Nref_delay_n2 ref_late ref_rc vss vss nmos_lvt l=40n nfin=1
Nfb_delay_p1 fb_rc fb vdd vdd pmos_lvt l=100n nfin=1
Nfb_delay_n1 fb_rc fb vss vss nmos_lvt l=100n nfin=1
Nfb_delay_cap vss fb_rc vss vss nmos_lvt l=40n nfin=128
Nfb_delay_p2 fb_late fb_rc vdd vdd pmos_lvt l=40n nfin=1
Nfb_delay_n2 fb_late fb_rc vss vss nmos_lvt l=40n nfin=1

* LOCK SAMPLERS
* up and dn never rise while their late clock is high, so one precharged stage samples them.
Nup_sample_pre up_s ref_late vdd vdd pmos_lvt l=40n nfin=1
Nup_sample_n1 up_s up up_s_low vss nmos_lvt l=40n nfin=1
Nup_sample_n2 up_s_low ref_late vss vss nmos_lvt l=40n nfin=1
Nup_keep_p up_miss up_s vdd vdd pmos_lvt l=40n nfin=1
Nup_keep_n1 up_miss ref_late up_miss_low vss nmos_lvt l=40n nfin=1
Nup_keep_n2 up_miss_low up_s vss vss nmos_lvt l=40n nfin=1
Ndn_sample_pre dn_s fb_late vdd vdd pmos_lvt l=40n nfin=1
Ndn_sample_n1 dn_s dn dn_s_low vss nmos_lvt l=40n nfin=1
Ndn_sample_n2 dn_s_low fb_late vss vss nmos_lvt l=40n nfin=1
Ndn_keep_p dn_miss dn_s vdd vdd pmos_lvt l=40n nfin=1
Ndn_keep_n1 dn_miss fb_late dn_miss_low vss nmos_lvt l=40n nfin=1
Ndn_keep_n2 dn_miss_low dn_s vss vss nmos_lvt l=40n nfin=1

* LOCK OUTPUT
Nlock_p1 lock_top up_miss vdd vdd pmos_lvt l=40n nfin=2
Nlock_p2 lk dn_miss lock_top vdd pmos_lvt l=40n nfin=2
Nlock_n1 lk up_miss vss vss nmos_lvt l=40n nfin=1
Nlock_n2 lk dn_miss vss vss nmos_lvt l=40n nfin=1

* WIRE LOADS
Cw_up_x_top up_x_top vss {cwire}
Cw_up_x up_x vss {cwire}
Cw_up_y up_y vss {cwire}
Cw_up_y_low up_y_low vss {cwire}
Cw_dn_x_top dn_x_top vss {cwire}
Cw_dn_x dn_x vss {cwire}
Cw_dn_y dn_y vss {cwire}
Cw_dn_y_low dn_y_low vss {cwire}
Cw_both_b both_b vss {cwire}
Cw_both_low both_low vss {cwire}
Cw_early early vss {cwire}
Cw_early_low early_low vss {cwire}
Cw_early_b early_b vss {cwire}
Cw_reset reset vss {cwire}
Cw_ref_rc ref_rc vss {cwire}
Cw_ref_late ref_late vss {cwire}
Cw_fb_rc fb_rc vss {cwire}
Cw_fb_late fb_late vss {cwire}
Cw_up_s up_s vss {cwire}
Cw_up_s_low up_s_low vss {cwire}
Cw_up_miss up_miss vss {cwire}
Cw_up_miss_low up_miss_low vss {cwire}
Cw_dn_s dn_s vss {cwire}
Cw_dn_s_low dn_s_low vss {cwire}
Cw_dn_miss dn_miss vss {cwire}
Cw_dn_miss_low dn_miss_low vss {cwire}
Cw_lock_top lock_top vss {cwire}
.ends pfd
