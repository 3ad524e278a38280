* Small hand-written library
.include "other.spice"

.subckt pair in out vdd vss
+ scale=1
* a comment between lines
M1 out in vss vss nch w=1u
+ l=0.15u $ trailing note
M2 out in vdd vdd pch
+ w=2u l=0.15u ; another note
R1 out mid 10k
.ends

.SUBCKT Buf a_1# y#2 VDD VSS
Xfirst a_1# mid VDD VSS pair scale=2
Xsecond mid y#2 VDD VSS pair
.ENDS Buf
