* One monitor + limiter copy for monitor_iq and threshold. The monitor's VOUT node vo is
* fed from vsup through 1 kohm with the 100 pF storage capacitor; the limiter's VOUT
* pin vl from the same source through its own 1 kohm, so each share reads apart.
* Parameters b3..b0 give the code: a 1 ties TRIMn to vo, a 0 to GND, through 10 kohm.
.subckt iq_copy vsup det b3=1 b2=0 b1=0 b0=0
Vmon  vsup smon 0
Rmon  smon vo 1k
Cmon  vo 0 100p
Vlim  vsup slim 0
Rlim  slim vl 1k
Xmon  vo 0 trim3 trim2 trim1 trim0 det vp_monitor
Xlim  vl 0 det vp_limiter
Rt3h  trim3 vo {b3 > 0.5 ? 10k : 1e12}
Rt3l  trim3 0  {b3 > 0.5 ? 1e12 : 10k}
Rt2h  trim2 vo {b2 > 0.5 ? 10k : 1e12}
Rt2l  trim2 0  {b2 > 0.5 ? 1e12 : 10k}
Rt1h  trim1 vo {b1 > 0.5 ? 10k : 1e12}
Rt1l  trim1 0  {b1 > 0.5 ? 1e12 : 10k}
Rt0h  trim0 vo {b0 > 0.5 ? 10k : 1e12}
Rt0l  trim0 0  {b0 > 0.5 ? 1e12 : 10k}
.ends iq_copy
