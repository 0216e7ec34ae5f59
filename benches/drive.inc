****************************************************************************
* drive.inc   bench clock and power-down through their source resistance
****************************************************************************

* pd falls at 10 us, so every run starts from the reset state. A bench
* that powers down again sets pd_again after its own include line.
.param pd_again=1

vclk clk_s 0 pulse(0 {vdd} 1u 5n 5n 995n 2u)
rclk clk_s clk 1k
vpd pd_s 0 pwl(0 {vdd} 10u {vdd} 10.005u 0 {pd_again} 0 {pd_again+5n} {vdd})
rpd pd_s pd 1k
