* Seavane latch outputs at the start

* Hold every thermometer output low in the operating point. The latches are in reset
* there, and each hold stage would otherwise settle balanced at mid-supply.
.ic v(t0)=0 v(t1)=0 v(t2)=0 v(t3)=0 v(t4)=0 v(t5)=0 v(t6)=0
