* analog top
.subckt fanclk vdd vss ref en cal band4 band3 band2 band1 band0 p3 p2 p1 p0 s mon_en clk_out mon_clk late
+ duty_en duty_pol duty_code5 duty_code4 duty_code3 duty_code2 duty_code1 duty_code0 duty_cmp
xbias vdd vss en ib_cp ib_vco vmid bias
xpfd vdd vss ref div up upb dn dnb late pfd
xpump vdd vss up upb dn dnb cal ib_cp vmid vctrl pump
xfilter vctrl vss filter
xvco vdd vss vctrl vmid cal band4 band3 band2 band1 band0 ib_vco ring vco
xbuf vdd vss ring cal clk_out clk_int outbuf
xdiv vdd vss clk_int p3 p2 p1 p0 s div divider
xmon vdd vss clk_int mon_en mon_clk mondiv
xduty vdd vss clk_out ref duty_en duty_pol duty_code5 duty_code4 duty_code3 duty_code2 duty_code1 duty_code0 duty_cmp dutymon

* wire load estimate
cw_vctrl vctrl vss 15f
cw_clk_int clk_int vss 12f
cw_div div vss 10f
cw_updn1 up vss 4f
cw_updn2 upb vss 4f
cw_updn3 dn vss 4f
cw_updn4 dnb vss 4f
cw_vmid vmid vss 10f
.ends fanclk
