blank block testbench

.include corner.sp
.include ../../cells/blank.spice

* supplies, vss through 200 ohm
Rsub vss 0 200
Vdd vdd vss {vsup}

* bias diode as in the OTA, 1 uA from vdd
Ibias vdd ibias 1u
XMbias ibias ibias vss vss sg13_lv_nmos w=4.8u l=8u ng=2 m=1 as=1.632p ad=0.912p ps=10.96u pd=5.56u

* 10 kHz clock through 1 kohm
Vclk source vss pulse(0 {vsup} 20u 20n 20n 49.98u 100u)
Rclk source clk 1k
Xdut clk clkd ibias vdd vss blank
Cload clkd vss 20f

.control
set num_threads=1
tran 10n 420u
meas tran rise_delay trig v(clk) val=0.6 rise=3 targ v(clkd) val=0.6 rise=3
meas tran fall_delay trig v(clk) val=0.6 fall=3 targ v(clkd) val=0.6 fall=3
meas tran supply_current avg i(vdd) from=220u to=420u
let block_current = -supply_current - 1u
echo "rise_delay = $&rise_delay"
echo "fall_delay = $&fall_delay"
echo "block_current = $&block_current"
.endc
.end
