* DCO loads
.subckt dco_load ckv clk_out vdda vss

* output buffer into its pad
xoutbuf ckv clk_out vdda vss outbuf
cpad clk_out vss 200f

* TDC chain input, nine TSPC clock inputs and 100 um of route
cckv ckv vss 40f
.ends dco_load
