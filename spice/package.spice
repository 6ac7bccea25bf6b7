* Package supply pin
.subckt package outer inner
* bond wire and lead
lwire outer mid 1n
rwire mid inner 0.5
.ends package
