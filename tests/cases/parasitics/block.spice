* ota, a small extracted block for the parasitic study's tests
.subckt ota vdd vss inp inn out
Rw0 v1__a1 v1__a2 12.5
Cw0 v1__a1 vss__t1 30f
Cw1 v1__a2 vss__t2 20.5f
Cw2 d1__b1 v1__a1 10f
Cw3 d1__b1 vss 35e-15
Cw4 nc__c1 out__d1 8f
Cw5 tail__e1 vdd 60f
Cw6 out__d1 inn__f1 1.5f
Cw7 inn__f2 out__d2 2.5f
Cw8 nc__c1 inn 0.004p
Cw9 v1__a1 v1__a2 99f
.ends
