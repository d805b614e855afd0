* two equal rppd resistors
.subckt divider TOP MID VSS
XR1 TOP MID VSS rppd w=1u l=2u m=1 b=0
XR2 MID VSS VSS rppd w=1u l=2u m=1 b=0
.ends
