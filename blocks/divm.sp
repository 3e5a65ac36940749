.subckt divm ina inb sel m2 m1 m0 rst fb cnt_clk vdd vss

* INPUT SELECT
Nmp_sel sel_bar sel vdd vdd pmos_lvt l=20n nfin=1
Nmn_sel sel_bar sel vss vss nmos_lvt l=20n nfin=1
Nmn_pass_a selected sel_bar ina vss nmos_lvt l=20n nfin=2
Nmp_pass_a selected sel ina vdd pmos_lvt l=20n nfin=2
Nmn_pass_b selected sel inb vss nmos_lvt l=20n nfin=2
Nmp_pass_b selected sel_bar inb vdd pmos_lvt l=20n nfin=2
Nmp_clock_bar clock_bar selected vdd vdd pmos_lvt l=20n nfin=2
Nmn_clock_bar clock_bar selected vss vss nmos_lvt l=20n nfin=2
Nmp_clock clock clock_bar vdd vdd pmos_lvt l=20n nfin=5 $ drives 12 clocked gates of 2 fins
Nmn_clock clock clock_bar vss vss nmos_lvt l=20n nfin=5
Cw_sel_bar sel_bar vss {cwire}
Cw_selected selected vss {cwire}
Cw_clock_bar clock_bar vss {cwire}
Cw_clock clock vss {cwire}

* RESET
Nmp_rst_bar rst_bar rst vdd vdd pmos_lvt l=20n nfin=1
Nmn_rst_bar rst_bar rst vss vss nmos_lvt l=20n nfin=1
Cw_rst_bar rst_bar vss {cwire}

* PRESCALER, DIVIDE BY 3 OR 4
* Next a = not b or rst, next b = a and not rst and not(b and div3), so ab steps 00, 10, 11 and visits 01 only
* when div3 is low.
* rst holds ab at 10, the state just after a rises, so the counter's first a edge comes a whole prescaler cycle
* after the release and fb's first count is M. rst also pulls a high directly while the input rests.
Nmp_a_in a_p1 b vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins on every node clocked at 4 GHz, for ss
Nmp_a_rst a_p1 rst_bar vdd vdd pmos_lvt l=20n nfin=2
Nmp_a_clock a_x clock a_p1 vdd pmos_lvt l=20n nfin=2
Nmn_a_in a_x b a_n1 vss nmos_lvt l=20n nfin=3 $ 3 fins each, two in series
Nmn_a_run a_n1 rst_bar vss vss nmos_lvt l=20n nfin=3
Cw_a_p1 a_p1 vss {cwire}
Cw_a_n1 a_n1 vss {cwire}
Cw_a_x a_x vss {cwire}
Nmp_a_pre a_y clock vdd vdd pmos_lvt l=20n nfin=2
Nmn_a_eval a_y a_x a_s2 vss nmos_lvt l=20n nfin=2
Nmn_a_eval_clock a_s2 clock vss vss nmos_lvt l=20n nfin=2
Nmp_a_out a a_y vdd vdd pmos_lvt l=20n nfin=2
Nmn_a_out a a_y a_s3 vss nmos_lvt l=20n nfin=2
Nmn_a_out_clock a_s3 clock vss vss nmos_lvt l=20n nfin=2
Cw_a_y a_y vss {cwire}
Cw_a_s2 a_s2 vss {cwire}
Cw_a_s3 a_s3 vss {cwire}
Nmp_a_rst_hold a rst_bar vdd vdd pmos_lvt l=20n nfin=1
Cw_a a vss {cwire}
Nmp_a_bar a_bar a vdd vdd pmos_lvt l=20n nfin=2 $ a_bar = not(a and not rst) holds b low in reset
Nmp_a_bar_rst a_bar rst_bar vdd vdd pmos_lvt l=20n nfin=1
Nmn_a_bar_run a_bar rst_bar a_bar_n1 vss nmos_lvt l=20n nfin=4 $ 4 fins each, two in series
Nmn_a_bar a_bar_n1 a vss vss nmos_lvt l=20n nfin=4 $ a at the foot, so the release's edge on a_bar does not pull a down
Cw_a_bar a_bar vss {cwire}
Cw_a_bar_n1 a_bar_n1 vss {cwire}
Nmp_b_in b_p1 a_bar vdd vdd pmos_lvt l=20n nfin=2
Nmp_b_hold b_p2 b b_p1 vdd pmos_lvt l=20n nfin=2
Nmp_b_mode b_p2 div3 b_p1 vdd pmos_lvt l=20n nfin=2
Nmp_b_clock b_x clock b_p2 vdd pmos_lvt l=20n nfin=2
Nmn_b_in b_x a_bar vss vss nmos_lvt l=20n nfin=2
Nmn_b_hold b_x b b_n1 vss nmos_lvt l=20n nfin=2
Nmn_b_mode b_n1 div3 vss vss nmos_lvt l=20n nfin=2
Cw_b_p1 b_p1 vss {cwire}
Cw_b_p2 b_p2 vss {cwire}
Cw_b_x b_x vss {cwire}
Cw_b_n1 b_n1 vss {cwire}
Nmp_b_pre b_y clock vdd vdd pmos_lvt l=20n nfin=2
Nmn_b_eval b_y b_x b_s2 vss nmos_lvt l=20n nfin=2
Nmn_b_eval_clock b_s2 clock vss vss nmos_lvt l=20n nfin=2
Nmp_b_out b b_y vdd vdd pmos_lvt l=20n nfin=2
Nmn_b_out b b_y b_s3 vss nmos_lvt l=20n nfin=2
Nmn_b_out_clock b_s3 clock vss vss nmos_lvt l=20n nfin=2
Cw_b_y b_y vss {cwire}
Cw_b_s2 b_s2 vss {cwire}
Cw_b_s3 b_s3 vss {cwire}
Nmn_b_rst_hold b rst vss vss nmos_lvt l=20n nfin=1
Cw_b b vss {cwire}

* COUNTER, DIVIDE BY 4 ON A
* Johnson states cd: 00, 10, 11, 01. a rests high while rst is high, so rst pulls each first stage low and each
* second stage high, and the output stage holds c and d low without a fight; rst also pulls c and d low directly.
Nmp_c_in c_p1 d vdd vdd pmos_lvt l=20n nfin=1 $ one fin at a quarter of the input rate
Nmp_c_clock c_x a c_p1 vdd pmos_lvt l=20n nfin=1
Nmn_c_in c_x d vss vss nmos_lvt l=20n nfin=1
Nmn_c_rst_x c_x rst vss vss nmos_lvt l=20n nfin=1
Cw_c_p1 c_p1 vss {cwire}
Cw_c_x c_x vss {cwire}
Nmp_c_pre c_y a vdd vdd pmos_lvt l=20n nfin=1
Nmn_c_eval c_y c_x c_s2 vss nmos_lvt l=20n nfin=1
Nmn_c_eval_clock c_s2 a vss vss nmos_lvt l=20n nfin=1
Nmp_c_rst_y c_y rst_bar vdd vdd pmos_lvt l=20n nfin=1
Nmp_c_out c c_y vdd vdd pmos_lvt l=20n nfin=1
Nmn_c_out c c_y c_s3 vss nmos_lvt l=20n nfin=1
Nmn_c_out_clock c_s3 a vss vss nmos_lvt l=20n nfin=1
Cw_c_y c_y vss {cwire}
Cw_c_s2 c_s2 vss {cwire}
Cw_c_s3 c_s3 vss {cwire}
Nmn_c_rst c rst vss vss nmos_lvt l=20n nfin=1
Cw_c c vss {cwire}
Nmp_c_bar c_bar c vdd vdd pmos_lvt l=20n nfin=1
Nmn_c_bar c_bar c vss vss nmos_lvt l=20n nfin=1
Cw_c_bar c_bar vss {cwire}
Nmp_d_in d_p1 c_bar vdd vdd pmos_lvt l=20n nfin=1
Nmp_d_clock d_x a d_p1 vdd pmos_lvt l=20n nfin=1
Nmn_d_in d_x c_bar vss vss nmos_lvt l=20n nfin=1
Nmn_d_rst_x d_x rst vss vss nmos_lvt l=20n nfin=1
Cw_d_p1 d_p1 vss {cwire}
Cw_d_x d_x vss {cwire}
Nmp_d_pre d_y a vdd vdd pmos_lvt l=20n nfin=1
Nmn_d_eval d_y d_x d_s2 vss nmos_lvt l=20n nfin=1
Nmn_d_eval_clock d_s2 a vss vss nmos_lvt l=20n nfin=1
Nmp_d_rst_y d_y rst_bar vdd vdd pmos_lvt l=20n nfin=1
Nmp_d_out d d_y vdd vdd pmos_lvt l=20n nfin=1
Nmn_d_out d d_y d_s3 vss nmos_lvt l=20n nfin=1
Nmn_d_out_clock d_s3 a vss vss nmos_lvt l=20n nfin=1
Cw_d_y d_y vss {cwire}
Cw_d_s2 d_s2 vss {cwire}
Cw_d_s3 d_s3 vss {cwire}
Nmn_d_rst d rst vss vss nmos_lvt l=20n nfin=1
Cw_d d vss {cwire}

* MODULUS CONTROL
* The prescaler divides by 4 in m of the 4 counter states: m0 in state 01, m1 in 10 and 11, m2 in all.
Nmn_mode_m2 div3 m2 vss vss nmos_lvt l=20n nfin=1
Nmn_mode_m1 div3 m1 mode_n1 vss nmos_lvt l=20n nfin=1
Nmn_mode_c mode_n1 c vss vss nmos_lvt l=20n nfin=1
Nmn_mode_m0 div3 m0 mode_n2 vss nmos_lvt l=20n nfin=1
Nmn_mode_c_bar mode_n2 c_bar mode_n3 vss nmos_lvt l=20n nfin=1
Nmn_mode_d mode_n3 d vss vss nmos_lvt l=20n nfin=1
Nmp_mode_m2 mode_p1 m2 vdd vdd pmos_lvt l=20n nfin=1
Nmp_mode_m1 mode_p2 m1 mode_p1 vdd pmos_lvt l=20n nfin=1
Nmp_mode_c mode_p2 c mode_p1 vdd pmos_lvt l=20n nfin=1
Nmp_mode_m0 div3 m0 mode_p2 vdd pmos_lvt l=20n nfin=1
Nmp_mode_c_bar div3 c_bar mode_p2 vdd pmos_lvt l=20n nfin=1
Nmp_mode_d div3 d mode_p2 vdd pmos_lvt l=20n nfin=1
Cw_div3 div3 vss {cwire}
Cw_mode_n1 mode_n1 vss {cwire}
Cw_mode_n2 mode_n2 vss {cwire}
Cw_mode_n3 mode_n3 vss {cwire}
Cw_mode_p1 mode_p1 vss {cwire}
Cw_mode_p2 mode_p2 vss {cwire}

* OUTPUT
* fb rises as d falls, on entering state 00. Two long-channel inverters put it about 145 ps after its input
* edge, so that out of standby its first edge lies from about half an input cycle early to half a cycle late
* against the reference, wherever the ring restarts; in lock the loop takes the delay out.
Nmp_fb_late_a late_a d vdd vdd pmos_lvt l=200n nfin=1
Nmn_fb_late_a late_a d vss vss nmos_lvt l=200n nfin=1
Nmp_fb_late_b late_b late_a vdd vdd pmos_lvt l=200n nfin=1
Nmn_fb_late_b late_b late_a vss vss nmos_lvt l=200n nfin=1
Cw_late_a late_a vss {cwire}
Cw_late_b late_b vss {cwire}
Nmp_fb fb late_b vdd vdd pmos_lvt l=20n nfin=2
Nmn_fb fb late_b vss vss nmos_lvt l=20n nfin=2

* COUNTER CLOCK, DIVIDE BY 4
Nmp_half_in half_p1 half vdd vdd pmos_lvt l=20n nfin=2
Nmp_half_clock half_x clock half_p1 vdd pmos_lvt l=20n nfin=2
Nmn_half_in half_x half vss vss nmos_lvt l=20n nfin=2
Cw_half_p1 half_p1 vss {cwire}
Cw_half_x half_x vss {cwire}
Nmp_half_pre half_y clock vdd vdd pmos_lvt l=20n nfin=2
Nmn_half_eval half_y half_x half_s2 vss nmos_lvt l=20n nfin=2
Nmn_half_eval_clock half_s2 clock vss vss nmos_lvt l=20n nfin=2
Nmp_half_out half half_y vdd vdd pmos_lvt l=20n nfin=2
Nmn_half_out half half_y half_s3 vss nmos_lvt l=20n nfin=2
Nmn_half_out_clock half_s3 clock vss vss nmos_lvt l=20n nfin=2
Cw_half_y half_y vss {cwire}
Cw_half_s2 half_s2 vss {cwire}
Cw_half_s3 half_s3 vss {cwire}
Cw_half half vss {cwire}
Nmp_quarter_in quarter_p1 quarter vdd vdd pmos_lvt l=20n nfin=1
Nmp_quarter_clock quarter_x half quarter_p1 vdd pmos_lvt l=20n nfin=1
Nmn_quarter_in quarter_x quarter vss vss nmos_lvt l=20n nfin=1
Cw_quarter_p1 quarter_p1 vss {cwire}
Cw_quarter_x quarter_x vss {cwire}
Nmp_quarter_pre quarter_y half vdd vdd pmos_lvt l=20n nfin=1
Nmn_quarter_eval quarter_y quarter_x quarter_s2 vss nmos_lvt l=20n nfin=1
Nmn_quarter_eval_clock quarter_s2 half vss vss nmos_lvt l=20n nfin=1
Nmp_quarter_out quarter quarter_y vdd vdd pmos_lvt l=20n nfin=1
Nmn_quarter_out quarter quarter_y quarter_s3 vss nmos_lvt l=20n nfin=1
Nmn_quarter_out_clock quarter_s3 half vss vss nmos_lvt l=20n nfin=1
Cw_quarter_y quarter_y vss {cwire}
Cw_quarter_s2 quarter_s2 vss {cwire}
Cw_quarter_s3 quarter_s3 vss {cwire}
Cw_quarter quarter vss {cwire}
Nmp_cnt_clk cnt_clk quarter vdd vdd pmos_lvt l=20n nfin=2
Nmn_cnt_clk cnt_clk quarter vss vss nmos_lvt l=20n nfin=2

.ends divm
