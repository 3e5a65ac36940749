.subckt lpf vctrl vdd vss
R1 vctrl zero {10k*rspread}
C1 zero vss {10p*cspread}
C2 vctrl vss {0.17p*cspread}
Cw_zero zero vss {cwire}
.ends lpf
