* clk_rx bench: 7 GHz forwarded clock pair in, eight clk_delay inputs on each output
* Source: each leg a 7 GHz sine, 0.1..0.6 V Thevenin through 50 ohm into the 50 ohm termination of the
* pair at the receiver, so 0.05..0.30 V at ckp and ckn (common mode 0.175 V), ckn in antiphase.
* Load: eight clk_delay input stages (inverters nfin 4/4) on ck and eight on ckb, supplied from a separate
* source, so that supply_ua is the receiver's own current (which includes charging those gates).
* Figures after the coupling capacitors have settled (from 1.2 ns): delay_ps from the rising crossing of
* ckp and ckn to the rising crossing of ck and ckb; duty_pct of ck at vdd/2; skew_ps = rising ckb less
* rising ck less half a period (what the divider's quadrature sees); supply_ua over four periods.
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
vsp sp 0 sin(0.35 0.25 7G 0 0 0)
vsn sn 0 sin(0.35 0.25 7G 0 0 180)
rsp sp ckp 50
rsn sn ckn 50
rtp ckp 0 50
rtn ckn 0 50
xdut ckp ckn ck ckb vdd 0 clk_rx
.subckt tb_rx_ldinv i o vdd vss
Np o i vdd vdd pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Nn o i vss vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
.ends
.subckt tb_rx_load8 i vdd vss
x1 i o1 vdd vss tb_rx_ldinv
x2 i o2 vdd vss tb_rx_ldinv
x3 i o3 vdd vss tb_rx_ldinv
x4 i o4 vdd vss tb_rx_ldinv
x5 i o5 vdd vss tb_rx_ldinv
x6 i o6 vdd vss tb_rx_ldinv
x7 i o7 vdd vss tb_rx_ldinv
x8 i o8 vdd vss tb_rx_ldinv
.ends
xlp ck vddl 0 tb_rx_load8
xln ckb vddl 0 tb_rx_load8
.control
tran 1p 2n
let vh = v(vdd)[0]/2
let vd = v(ckp)-v(ckn)
let vo = v(ck)-v(ckb)
meas tran ti when vd=0 rise=1 td=1.2n
meas tran to when vo=0 rise=1 td=ti
meas tran tr when v(ck)=$&vh rise=1 td=ti
meas tran tf when v(ck)=$&vh fall=1 td=tr
meas tran tb when v(ckb)=$&vh rise=1 td=tr
meas tran iavg avg i(vdd) from=ti to=ti+571.43p
meas tran vmin min v(ck) from=ti to=ti+285.7p
meas tran vmax max v(ck) from=ti to=ti+285.7p
let dly = (to-ti)*1e12
let duty = (tf-tr)/142.857e-12*100
let skew = (tb-tr-71.4286e-12)*1e12
let iua = -iavg*1e6
echo "ck swings $&vmin .. $&vmax V"
echo "delay_ps = $&dly"
echo "duty_pct = $&duty"
echo "skew_ps = $&skew"
echo "supply_ua = $&iua"
.endc
.end
