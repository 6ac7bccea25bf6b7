* DCO loads
.subckt dco_load ckv clk_out vdda vssa

* output buffer into its pad
xoutbuf ckv clk_out vdda vssa outbuf
cpad clk_out vssa 200f

* TDC chain input, nine TSPC clock inputs and 100 um of route
cckv ckv vssa 40f
.ends dco_load
