* Behavioural TDC front end

.subckt tdc_model phase offset fref sine0 sine1 sine2 sine3 sine4 sine5 sine6 sine7 sine8 sine9 sine10 sine11 cosine0 cosine1 cosine2 cosine3 cosine4 cosine5 cosine6 cosine7 cosine8 cosine9 cosine10 cosine11 rate0 rate1 rate2 rate3 rate4 rate5 rate6 rate7 rate8 vddd vss
+ fnom=1e9

* output phase as a quadrature pair, with the frequency offset
bsine sine 0 v = sin(2 * pi * (v(phase) + fnom * time))
bcosine cosine 0 v = cos(2 * pi * (v(phase) + fnom * time))

* master tracks while FREF is low, slave follows it through a unity buffer while FREF is high
smsine sine msine vddd fref track
smcosine cosine mcosine vddd fref track
smoffset offset moffset vddd fref track
ebsine copysine 0 msine 0 1
ebcosine copycosine 0 mcosine 0 1
eboffset copyoffset 0 moffset 0 1
sssine copysine ssine fref vss track
sscosine copycosine scosine fref vss track
ssoffset copyoffset soffset fref vss track
cmsine msine 0 1p
cmcosine mcosine 0 1p
cmoffset moffset 0 1p
cssine ssine 0 1p
cscosine scosine 0 1p
csoffset soffset 0 1p
.model track sw vt={vdd/2} vh=0 ron=1 roff=1e13

* held values as codes, 12 bits for the pair and 0.1 MHz steps for the offset
bnsine nsine 0 v = max(0, min(4095, floor((v(ssine) + 1) * 2047.5 + 0.5)))
bncosine ncosine 0 v = max(0, min(4095, floor((v(scosine) + 1) * 2047.5 + 0.5)))
bnrate nrate 0 v = max(0, min(511, floor(v(soffset) * 10 + 256.5)))

* code bits at logic levels
bsine0 sine0 vss v = floor(v(nsine) / 1) - 2 * floor(v(nsine) / 2) > 0.5 ? v(vddd,vss) : 0
bsine1 sine1 vss v = floor(v(nsine) / 2) - 2 * floor(v(nsine) / 4) > 0.5 ? v(vddd,vss) : 0
bsine2 sine2 vss v = floor(v(nsine) / 4) - 2 * floor(v(nsine) / 8) > 0.5 ? v(vddd,vss) : 0
bsine3 sine3 vss v = floor(v(nsine) / 8) - 2 * floor(v(nsine) / 16) > 0.5 ? v(vddd,vss) : 0
bsine4 sine4 vss v = floor(v(nsine) / 16) - 2 * floor(v(nsine) / 32) > 0.5 ? v(vddd,vss) : 0
bsine5 sine5 vss v = floor(v(nsine) / 32) - 2 * floor(v(nsine) / 64) > 0.5 ? v(vddd,vss) : 0
bsine6 sine6 vss v = floor(v(nsine) / 64) - 2 * floor(v(nsine) / 128) > 0.5 ? v(vddd,vss) : 0
bsine7 sine7 vss v = floor(v(nsine) / 128) - 2 * floor(v(nsine) / 256) > 0.5 ? v(vddd,vss) : 0
bsine8 sine8 vss v = floor(v(nsine) / 256) - 2 * floor(v(nsine) / 512) > 0.5 ? v(vddd,vss) : 0
bsine9 sine9 vss v = floor(v(nsine) / 512) - 2 * floor(v(nsine) / 1024) > 0.5 ? v(vddd,vss) : 0
bsine10 sine10 vss v = floor(v(nsine) / 1024) - 2 * floor(v(nsine) / 2048) > 0.5 ? v(vddd,vss) : 0
bsine11 sine11 vss v = floor(v(nsine) / 2048) - 2 * floor(v(nsine) / 4096) > 0.5 ? v(vddd,vss) : 0
bcosine0 cosine0 vss v = floor(v(ncosine) / 1) - 2 * floor(v(ncosine) / 2) > 0.5 ? v(vddd,vss) : 0
bcosine1 cosine1 vss v = floor(v(ncosine) / 2) - 2 * floor(v(ncosine) / 4) > 0.5 ? v(vddd,vss) : 0
bcosine2 cosine2 vss v = floor(v(ncosine) / 4) - 2 * floor(v(ncosine) / 8) > 0.5 ? v(vddd,vss) : 0
bcosine3 cosine3 vss v = floor(v(ncosine) / 8) - 2 * floor(v(ncosine) / 16) > 0.5 ? v(vddd,vss) : 0
bcosine4 cosine4 vss v = floor(v(ncosine) / 16) - 2 * floor(v(ncosine) / 32) > 0.5 ? v(vddd,vss) : 0
bcosine5 cosine5 vss v = floor(v(ncosine) / 32) - 2 * floor(v(ncosine) / 64) > 0.5 ? v(vddd,vss) : 0
bcosine6 cosine6 vss v = floor(v(ncosine) / 64) - 2 * floor(v(ncosine) / 128) > 0.5 ? v(vddd,vss) : 0
bcosine7 cosine7 vss v = floor(v(ncosine) / 128) - 2 * floor(v(ncosine) / 256) > 0.5 ? v(vddd,vss) : 0
bcosine8 cosine8 vss v = floor(v(ncosine) / 256) - 2 * floor(v(ncosine) / 512) > 0.5 ? v(vddd,vss) : 0
bcosine9 cosine9 vss v = floor(v(ncosine) / 512) - 2 * floor(v(ncosine) / 1024) > 0.5 ? v(vddd,vss) : 0
bcosine10 cosine10 vss v = floor(v(ncosine) / 1024) - 2 * floor(v(ncosine) / 2048) > 0.5 ? v(vddd,vss) : 0
bcosine11 cosine11 vss v = floor(v(ncosine) / 2048) - 2 * floor(v(ncosine) / 4096) > 0.5 ? v(vddd,vss) : 0
brate0 rate0 vss v = floor(v(nrate) / 1) - 2 * floor(v(nrate) / 2) > 0.5 ? v(vddd,vss) : 0
brate1 rate1 vss v = floor(v(nrate) / 2) - 2 * floor(v(nrate) / 4) > 0.5 ? v(vddd,vss) : 0
brate2 rate2 vss v = floor(v(nrate) / 4) - 2 * floor(v(nrate) / 8) > 0.5 ? v(vddd,vss) : 0
brate3 rate3 vss v = floor(v(nrate) / 8) - 2 * floor(v(nrate) / 16) > 0.5 ? v(vddd,vss) : 0
brate4 rate4 vss v = floor(v(nrate) / 16) - 2 * floor(v(nrate) / 32) > 0.5 ? v(vddd,vss) : 0
brate5 rate5 vss v = floor(v(nrate) / 32) - 2 * floor(v(nrate) / 64) > 0.5 ? v(vddd,vss) : 0
brate6 rate6 vss v = floor(v(nrate) / 64) - 2 * floor(v(nrate) / 128) > 0.5 ? v(vddd,vss) : 0
brate7 rate7 vss v = floor(v(nrate) / 128) - 2 * floor(v(nrate) / 256) > 0.5 ? v(vddd,vss) : 0
brate8 rate8 vss v = floor(v(nrate) / 256) - 2 * floor(v(nrate) / 512) > 0.5 ? v(vddd,vss) : 0
.ends tdc_model
