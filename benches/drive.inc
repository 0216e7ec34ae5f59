****************************************************************************
* drive.inc   bench clock, power-down and hf through their source resistance
****************************************************************************

* pd falls after five clock periods, so every run starts from the reset
* state. A bench sets fs, hf_level or pd_again after its own include line,
* where the later value wins: another mode's clock, hf high, or a second
* power-down at that time.
.param fs=500k hf_level=0 pd_again=1

vclk clk_s 0 pulse(0 {vdd} {0.5/fs} 5n 5n {0.5/fs-5n} {1/fs})
rclk clk_s clk 1k
vpd pd_s 0 pwl(0 {vdd} {5/fs} {vdd} {5/fs+5n} 0 {pd_again} 0 {pd_again+5n} {vdd})
rpd pd_s pd 1k
vhf hf_s 0 {hf_level*vdd}
rhf hf_s hf 1k
