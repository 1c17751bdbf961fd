wrdata format sample
* Run with ngspice -b in this folder to rewrite the three samples

* Clocks and supply
vref ref 0 pulse(0 1.8 0.2n 50p 50p 0.95n 2n)
vfb fb 0 pulse(0 1.8 0.35n 50p 50p 0.95n 2n)
vclk clkout 0 pulse(0 1.8 0.1n 50p 50p 0.45n 1n)
vdda vdda 0 1.8
rload vdda 0 1k
rref ref 0 10k
rfb fb 0 10k
rclk clkout 0 10k
.control
set num_threads=1
tran 0.1n 5n
set wr_vecnames
wrdata wrdata_pairs.txt v(ref) v(fb) v(clkout) i(vdda)
set wr_singlescale
wrdata wrdata_bench.txt v(ref) v(fb) v(clkout) i(vdda)
unset wr_vecnames
wrdata wrdata_noheader.txt v(ref) v(fb) v(clkout) i(vdda)
.endc
.end
