*=======================================================================
* fixture.spice  Source, PA line, reference, pins and load
*=======================================================================
* Parameters set by each bench before this file is included:
*   prf    available source power (dBm)      rfon  1 for a carrier, 0 for none
*   tap    0 for the line tap (rf), 1 for the PA-output tap (rfpa)
*   trf    carrier start (s)                 ten   enable edge (s), 0 for on at start
*   zcode  zero code 0..15                   scode swing code 0..15
*   tramp  supply ramp time (s), 0 for a supply present from the start
*   enable 1 for enabled after ten, 0 for powered down

.param frf    = 2.44g
.param vsrc   = {2*sqrt(2*50*1m*pwr(10, prf/10))}
.param tedge  = 1n
.param zb3 = {floor(zcode/8)}       zb2 = {floor(zcode/4) - 2*floor(zcode/8)}
.param zb1 = {floor(zcode/2) - 2*floor(zcode/4)}  zb0 = {zcode - 2*floor(zcode/2)}
.param sb3 = {floor(scode/8)}       sb2 = {floor(scode/4) - 2*floor(scode/8)}
.param sb1 = {floor(scode/2) - 2*floor(scode/4)}  sb0 = {scode - 2*floor(scode/2)}

*-----------------------------------------------------------------------
* Supply
*-----------------------------------------------------------------------
* The source can droop by vdroop from tdroop, with droop_edge ramps and
* droop_hold between them. A bench that wants it sets these after this
* file, and the last .param wins; the defaults keep the supply steady.
.param vdroop = 0  tdroop = 1  droop_edge = 20n  droop_hold = 300n
Vdd    vsup  0     pwl(0 {tramp > 0 ? 0 : vdd} {max(tramp, 1p)} {vdd}
+                      {tdroop} {vdd} {tdroop + droop_edge} {vdd - vdroop}
+                      {tdroop + droop_edge + droop_hold} {vdd - vdroop}
+                      {tdroop + 2*droop_edge + droop_hold} {vdd})
Rsup   vsup  vdd   1                                          $ supply source and bond wire resistance

*-----------------------------------------------------------------------
* 50 ohm source and PA line
*-----------------------------------------------------------------------
* The carrier starts at trf with a 1 ns ramp of its envelope, so a
* step reading sees a real edge. Its available power steps from prf to
* prf2 at tp2 with the same edge. A bench that wants the second level
* sets both after this file; the defaults hold prf. A braced expression
* enters a B source as text, so the difference is put in parentheses.
.param prf2 = {prf}  tp2 = 1
.param vsrc2 = {2*sqrt(2*50*1m*pwr(10, prf2/10))}
Bsrc   vs    0     v = ({rfon*(1 - tap)*vsrc} + ({rfon*(1 - tap)*(vsrc2 - vsrc)}) * min(1, max(0, (time - tp2)/tedge)))
+                      * sin(2*pi*frf*time) * min(1, max(0, (time - trf)/tedge))
Rsrc   vs    l0    50
Ll1    l0    l1    0.5n
Cl1    l1    0     0.2p
Ll2    l1    tap   0.5n
Cl2    tap   0     0.2p
Ll3    tap   l3    0.5n
Cl3    l3    0     0.2p
Ll4    l3    l4    0.5n
Rterm  l4    0     50

*-----------------------------------------------------------------------
* PA output stage
*-----------------------------------------------------------------------
* A 50 ohm source into its 50 ohm load, so the power is the stage's
* available power and the tap sees half the open-circuit amplitude.
Bpa    vpa   0     v = ({rfon*tap*vsrc} + ({rfon*tap*(vsrc2 - vsrc)}) * min(1, max(0, (time - tp2)/tedge)))
+                      * sin(2*pi*frf*time) * min(1, max(0, (time - trf)/tedge))
Rpa    vpa   pan   50
Rpal   pan   0     50

*-----------------------------------------------------------------------
* Reference
*-----------------------------------------------------------------------
Vrefm  iref  irs   0                                          $ ammeter for the reference share
Iref   irs   0     1u
Rrefo  irs   0     10meg                                      $ reference output resistance

*-----------------------------------------------------------------------
* Enable and code pins
*-----------------------------------------------------------------------
* With a supply ramp, enable follows the supply up.
.param ven0 = {(tramp > 0 || ten > 0) ? 0 : enable*vdd}
.param ven1 = {tramp > 0 ? enable*vdd : ven0}
.param tev1 = {tramp > 0 ? tramp : max(ten, 1p)}
Ven    ven   0     pwl(0 {ven0} {tev1} {ven1} {tev1 + tedge} {enable*vdd})
Ren    ven   en    1k
* The zero code steps to zcode2 at tz when zcode2 is 0 to 15. A bench
* that wants it sets both after this file; the defaults hold zcode.
.param zcode2 = -1  tz = 1
Vz3    vz3   0     pwl(0 {zb3*vdd} {tz} {zb3*vdd}
+                      {tz + tedge} {(zcode2 < 0 ? zb3 : floor(zcode2/8))*vdd})
Rz3    vz3   z3    1k
Vz2    vz2   0     pwl(0 {zb2*vdd} {tz} {zb2*vdd}
+                      {tz + tedge} {(zcode2 < 0 ? zb2 : floor(zcode2/4) - 2*floor(zcode2/8))*vdd})
Rz2    vz2   z2    1k
Vz1    vz1   0     pwl(0 {zb1*vdd} {tz} {zb1*vdd}
+                      {tz + tedge} {(zcode2 < 0 ? zb1 : floor(zcode2/2) - 2*floor(zcode2/4))*vdd})
Rz1    vz1   z1    1k
Vz0    vz0   0     pwl(0 {zb0*vdd} {tz} {zb0*vdd}
+                      {tz + tedge} {(zcode2 < 0 ? zb0 : zcode2 - 2*floor(zcode2/2))*vdd})
Rz0    vz0   z0    1k
Vs3    vs3   0     {sb3*vdd}
Rs3    vs3   s3    1k
Vs2    vs2   0     {sb2*vdd}
Rs2    vs2   s2    1k
Vs1    vs1   0     {sb1*vdd}
Rs1    vs1   s1    1k
Vs0    vs0   0     {sb0*vdd}
Rs0    vs0   s0    1k
* The avg pin is avgmode (1 for the averaging mode, 0 for the fast
* mode) and steps to avgmode2 at tavg when avgmode2 is 0 or 1. A bench
* that wants either sets these after this file; the defaults hold the
* fast mode.
.param avgmode = 0  avgmode2 = -1  tavg = 1
Vavg   vavg  0     pwl(0 {avgmode*vdd} {max(tavg, 1p)} {avgmode*vdd}
+                      {max(tavg, 1p) + tedge} {(avgmode2 < 0 ? avgmode : avgmode2)*vdd})
Ravg   vavg  avg   1k

*-----------------------------------------------------------------------
* Tap ammeter and next-stage load
*-----------------------------------------------------------------------
* Each deck places the cell between these nodes as
*   Xdut vdd 0 rf rfpa iref en avg z3 z2 z1 z0 s3 s2 s1 s0 vout kited
* The pin of the unused tap is tied to vss and the other tap's wire is
* left open, as the user wires the part.
Vtap   tap   rft   0                                          $ ammeter at the line tap
Rtap   rft   rf    {tap > 0.5 ? 1g : 1m}                      $ line tap wire
Rtie   rf    0     {tap > 0.5 ? 1m : 1g}                      $ rf tied to vss in the PA mode
Vpat   pan   pat   0                                          $ ammeter at the PA-output tap
Rpat   pat   rfpa  {tap > 0.5 ? 1m : 1g}                      $ PA-output tap wire
Rpatie rfpa  0     {tap > 0.5 ? 1g : 1m}                      $ rfpa tied to vss in the line mode
Cload  vout  0     2p
