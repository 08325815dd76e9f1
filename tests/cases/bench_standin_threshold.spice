* stand-in for amvel_lsconv_1: a switch that closes at A = 0.7 V and opens at A = 0.5 V
.subckt amvel_lsconv_1 A X VDD VDDH VSS
sup X VDDH A VSS trip
rdown X VSS 100k
.model trip sw vt=0.6 vh=0.1 ron=1 roff=1e12
.ends
