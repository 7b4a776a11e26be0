* ============================================================================
* dco.sp   Four-stage ring DCO with header and load banks
* ============================================================================

.subckt dco en vbp w0 w1 w2 m0 m1 m2 m3 n0 n1 n2 n3 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13
+ f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10
+ d11 d12 d13 d14 p0 p1 p2 p3 p4 p5 p6 p7 vdd vss

* ----------------------------------------------------------------------------
* Input inverters
* ----------------------------------------------------------------------------
* Each code bit is inverted once, so a 1 leaves the MOS load with its
* source and drain at vss (the small state) and raises the frequency.
Xinv_en    vss    vdd    en     enb    INVx1_ASAP7_75t_R
Xinv_w0    vss    vdd    w0     w0b    INVx1_ASAP7_75t_R
Xinv_w1    vss    vdd    w1     w1b    INVx1_ASAP7_75t_R
Xinv_w2    vss    vdd    w2     w2b    INVx1_ASAP7_75t_R
Xinv_m0    vss    vdd    m0     m0k    INVx1_ASAP7_75t_R
Xinv_m1    vss    vdd    m1     m1k    INVx1_ASAP7_75t_R
Xinv_m2    vss    vdd    m2     m2k    INVx1_ASAP7_75t_R
Xinv_m3    vss    vdd    m3     m3k    INVx1_ASAP7_75t_R
Xinv_n0    vss    vdd    n0     n0b    INVx1_ASAP7_75t_R
Xinv_n1    vss    vdd    n1     n1b    INVx1_ASAP7_75t_R
Xinv_n2    vss    vdd    n2     n2b    INVx1_ASAP7_75t_R
Xinv_n3    vss    vdd    n3     n3b    INVx1_ASAP7_75t_R
Xinv_f0    vss    vdd    f0     f0b    INVx1_ASAP7_75t_R
Xinv_f1    vss    vdd    f1     f1b    INVx1_ASAP7_75t_R
Xinv_f2    vss    vdd    f2     f2b    INVx1_ASAP7_75t_R
Xinv_f3    vss    vdd    f3     f3b    INVx1_ASAP7_75t_R
Xinv_f4    vss    vdd    f4     f4b    INVx1_ASAP7_75t_R
Xinv_f5    vss    vdd    f5     f5b    INVx1_ASAP7_75t_R
Xinv_f6    vss    vdd    f6     f6b    INVx1_ASAP7_75t_R
Xinv_f7    vss    vdd    f7     f7b    INVx1_ASAP7_75t_R
Xinv_f8    vss    vdd    f8     f8b    INVx1_ASAP7_75t_R
Xinv_f9    vss    vdd    f9     f9b    INVx1_ASAP7_75t_R
Xinv_f10   vss    vdd    f10    f10b   INVx1_ASAP7_75t_R
Xinv_f11   vss    vdd    f11    f11b   INVx1_ASAP7_75t_R
Xinv_f12   vss    vdd    f12    f12b   INVx1_ASAP7_75t_R
Xinv_f13   vss    vdd    f13    f13b   INVx1_ASAP7_75t_R
Xinv_f14   vss    vdd    f14    f14b   INVx1_ASAP7_75t_R
Xinv_f15   vss    vdd    f15    f15b   INVx1_ASAP7_75t_R
Xinv_f16   vss    vdd    f16    f16b   INVx1_ASAP7_75t_R
Xinv_f17   vss    vdd    f17    f17b   INVx1_ASAP7_75t_R
Xinv_f18   vss    vdd    f18    f18b   INVx1_ASAP7_75t_R
Xinv_f19   vss    vdd    f19    f19b   INVx1_ASAP7_75t_R
Xinv_f20   vss    vdd    f20    f20b   INVx1_ASAP7_75t_R
Xinv_f21   vss    vdd    f21    f21b   INVx1_ASAP7_75t_R
Xinv_f22   vss    vdd    f22    f22b   INVx1_ASAP7_75t_R
Xinv_f23   vss    vdd    f23    f23b   INVx1_ASAP7_75t_R
Xinv_f24   vss    vdd    f24    f24b   INVx1_ASAP7_75t_R
Xinv_f25   vss    vdd    f25    f25b   INVx1_ASAP7_75t_R
Xinv_f26   vss    vdd    f26    f26b   INVx1_ASAP7_75t_R
Xinv_f27   vss    vdd    f27    f27b   INVx1_ASAP7_75t_R
Xinv_f28   vss    vdd    f28    f28b   INVx1_ASAP7_75t_R
Xinv_f29   vss    vdd    f29    f29b   INVx1_ASAP7_75t_R
Xinv_d0    vss    vdd    d0     d0b    INVx1_ASAP7_75t_R
Xinv_d1    vss    vdd    d1     d1b    INVx1_ASAP7_75t_R
Xinv_d2    vss    vdd    d2     d2b    INVx1_ASAP7_75t_R
Xinv_d3    vss    vdd    d3     d3b    INVx1_ASAP7_75t_R
Xinv_d4    vss    vdd    d4     d4b    INVx1_ASAP7_75t_R
Xinv_d5    vss    vdd    d5     d5b    INVx1_ASAP7_75t_R
Xinv_d6    vss    vdd    d6     d6b    INVx1_ASAP7_75t_R
Xinv_d7    vss    vdd    d7     d7b    INVx1_ASAP7_75t_R
Xinv_d8    vss    vdd    d8     d8b    INVx1_ASAP7_75t_R
Xinv_d9    vss    vdd    d9     d9b    INVx1_ASAP7_75t_R
Xinv_d10   vss    vdd    d10    d10b   INVx1_ASAP7_75t_R
Xinv_d11   vss    vdd    d11    d11b   INVx1_ASAP7_75t_R
Xinv_d12   vss    vdd    d12    d12b   INVx1_ASAP7_75t_R
Xinv_d13   vss    vdd    d13    d13b   INVx1_ASAP7_75t_R
Xinv_d14   vss    vdd    d14    d14b   INVx1_ASAP7_75t_R

* ----------------------------------------------------------------------------
* Enable and header bank
* ----------------------------------------------------------------------------
* enable
Nenp       enx    enb    vdd    vdd    pmos_lvt   l=20n   nfin=1
Nenn       enx    enb    vss    vss    nmos_lvt   l=20n   nfin=1
Nsupd      vr     enb    vss    vss    nmos_lvt   l=20n   nfin=1024   $ sinks the whole header current when the bias stays on

* header: base segment and wide[2:0] segments, mirrors of the bias diode
* The base segment takes the filtered vbp with no switch, whose channel noise
* would reach its gate unfiltered, and header_bias holds vbp at vdd while
* disabled. Each wide segment has one NMOS switch, because an off PMOS switch
* leaks from vdd into vbp and so through the filter resistor.
Nhead0     vr     vbp    vdd    vdd    pmos_lvt   l=60n   nfin=468    $ w = 0 current; 60n for output resistance at low headroom
Nwide0p    wx0    w0b    vdd    vdd    pmos_lvt   l=20n   nfin=1
Nwide0n    wx0    w0b    vss    vss    nmos_lvt   l=20n   nfin=1
Nwgate0n   hg0    wx0    vbp    vss    nmos_slvt  l=20n   nfin=32     $ 32 fins for switch noise under 1.4e-8 at ff
Nwgate0u   hg0    wx0    vdd    vdd    pmos_rvt   l=40n   nfin=2      $ rvt at 40n, off it leaks into vbp
Nhead1     vr     hg0    vdd    vdd    pmos_lvt   l=60n   nfin=198    $ 1 x 198 fins, binary weight
Nwide1p    wx1    w1b    vdd    vdd    pmos_lvt   l=20n   nfin=1
Nwide1n    wx1    w1b    vss    vss    nmos_lvt   l=20n   nfin=1
Nwgate1n   hg1    wx1    vbp    vss    nmos_slvt  l=20n   nfin=32
Nwgate1u   hg1    wx1    vdd    vdd    pmos_rvt   l=40n   nfin=2
Nhead2     vr     hg1    vdd    vdd    pmos_lvt   l=60n   nfin=396    $ 2 x 198 fins, binary weight
Nwide2p    wx2    w2b    vdd    vdd    pmos_lvt   l=20n   nfin=1
Nwide2n    wx2    w2b    vss    vss    nmos_lvt   l=20n   nfin=1
Nwgate2n   hg2    wx2    vbp    vss    nmos_slvt  l=20n   nfin=32
Nwgate2u   hg2    wx2    vdd    vdd    pmos_rvt   l=40n   nfin=2
Nhead3     vr     hg2    vdd    vdd    pmos_lvt   l=60n   nfin=792    $ 4 x 198 fins, binary weight
Cdec       vr     vss    {2p*cscale}

* ----------------------------------------------------------------------------
* Ring
* ----------------------------------------------------------------------------
* Stage k drives x(k) and xb(k); stage 0 takes its input crossed, so the
* loop has one net inversion and each half-period spans four stages.
* Counted as one loop of eight inverters the ring has an even number of
* inversions, so it also has a static common-mode latch state (x(k) = xb(k),
* alternating along the chain). The start window below keeps it out of that
* state on every release.
* stage 0
Nring0an   x0     xb3    vss    vss    nmos_slvt  l=40n   nfin=175    $ slvt and 175 fins hold vr to 0.2 V under vdd at ss; 40n for flicker
Nring0ap   x0     xb3    vr     vr     pmos_slvt  l=40n   nfin=175
Nring0bn   xb0    x3     vss    vss    nmos_slvt  l=40n   nfin=175
Nring0bp   xb0    x3     vr     vr     pmos_slvt  l=40n   nfin=175
Nlatch0an  x0     xb0    vss    vss    nmos_slvt  l=40n   nfin=52     $ latch 0.3 of main keeps the pair complementary
Nlatch0ap  x0     xb0    vr     vr     pmos_slvt  l=40n   nfin=52
Nlatch0bn  xb0    x0     vss    vss    nmos_slvt  l=40n   nfin=52
Nlatch0bp  xb0    x0     vr     vr     pmos_slvt  l=40n   nfin=52
* stage 1
Nring1an   x1     x0     vss    vss    nmos_slvt  l=40n   nfin=175
Nring1ap   x1     x0     vr     vr     pmos_slvt  l=40n   nfin=175
Nring1bn   xb1    xb0    vss    vss    nmos_slvt  l=40n   nfin=175
Nring1bp   xb1    xb0    vr     vr     pmos_slvt  l=40n   nfin=175
Nlatch1an  x1     xb1    vss    vss    nmos_slvt  l=40n   nfin=52
Nlatch1ap  x1     xb1    vr     vr     pmos_slvt  l=40n   nfin=52
Nlatch1bn  xb1    x1     vss    vss    nmos_slvt  l=40n   nfin=52
Nlatch1bp  xb1    x1     vr     vr     pmos_slvt  l=40n   nfin=52
* stage 2
Nring2an   x2     x1     vss    vss    nmos_slvt  l=40n   nfin=175
Nring2ap   x2     x1     vr     vr     pmos_slvt  l=40n   nfin=175
Nring2bn   xb2    xb1    vss    vss    nmos_slvt  l=40n   nfin=175
Nring2bp   xb2    xb1    vr     vr     pmos_slvt  l=40n   nfin=175
Nlatch2an  x2     xb2    vss    vss    nmos_slvt  l=40n   nfin=52
Nlatch2ap  x2     xb2    vr     vr     pmos_slvt  l=40n   nfin=52
Nlatch2bn  xb2    x2     vss    vss    nmos_slvt  l=40n   nfin=52
Nlatch2bp  xb2    x2     vr     vr     pmos_slvt  l=40n   nfin=52
* stage 3
Nring3an   x3     x2     vss    vss    nmos_slvt  l=40n   nfin=175
Nring3ap   x3     x2     vr     vr     pmos_slvt  l=40n   nfin=175
Nring3bn   xb3    xb2    vss    vss    nmos_slvt  l=40n   nfin=175
Nring3bp   xb3    xb2    vr     vr     pmos_slvt  l=40n   nfin=175
Nlatch3an  x3     xb3    vss    vss    nmos_slvt  l=40n   nfin=52
Nlatch3ap  x3     xb3    vr     vr     pmos_slvt  l=40n   nfin=52
Nlatch3bn  xb3    x3     vss    vss    nmos_slvt  l=40n   nfin=52
Nlatch3bp  xb3    x3     vr     vr     pmos_slvt  l=40n   nfin=52
* fixed load, off PMOS overlap capacitance, 53 fF a node
* The gate never falls below the source, so the device stays off and only its
* overlap capacitance is left. It follows neither cscale nor vdd, so the range
* spread over passives is set by the bias resistors alone.
Nfix_x0    vss    x0     vss    vdd    pmos_lvt   l=20n   nfin=2349   $ 22.6 aF a fin, flat over swing and temperature
Nfix_xb0   vss    xb0    vss    vdd    pmos_lvt   l=20n   nfin=2349
Nfix_x1    vss    x1     vss    vdd    pmos_lvt   l=20n   nfin=2349
Nfix_xb1   vss    xb1    vss    vdd    pmos_lvt   l=20n   nfin=2349
Nfix_x2    vss    x2     vss    vdd    pmos_lvt   l=20n   nfin=2349
Nfix_xb2   vss    xb2    vss    vdd    pmos_lvt   l=20n   nfin=2349
Nfix_x3    vss    x3     vss    vdd    pmos_lvt   l=20n   nfin=2349
Nfix_xb3   vss    xb3    vss    vdd    pmos_lvt   l=20n   nfin=2349

* hold while disabled
Nhold_x0   x0     enb    vss    vss    nmos_lvt   l=20n   nfin=2
Nhold_xb0  xb0    enb    vss    vss    nmos_lvt   l=20n   nfin=2
Nhold_x1   x1     enb    vss    vss    nmos_lvt   l=20n   nfin=2
Nhold_xb1  xb1    enb    vss    vss    nmos_lvt   l=20n   nfin=2
Nhold_x2   x2     enb    vss    vss    nmos_lvt   l=20n   nfin=2
Nhold_xb2  xb2    enb    vss    vss    nmos_lvt   l=20n   nfin=2
Nhold_x3   x3     enb    vss    vss    nmos_lvt   l=20n   nfin=2
Nhold_xb3  xb3    enb    vss    vss    nmos_lvt   l=20n   nfin=2

* start window
* The window opens when en rises and closes once vr passes the detector, then
* stays closed until en falls. While it is open, start holds x0 and x3 at vss,
* which leaves every pair complementary but x3 and xb3, and the loop opposes
* the held state, so the close launches one differential edge. The holds only
* sink current, so vr follows the header alone. The window is timed from vr
* and not from en, because the bias may be enabled with the ring, and vr then
* follows vbp down over hundreds of ns.
Ndetectn   vrlow  vr     vss    vss    nmos_slvt  l=20n   nfin=4      $ slvt as the ring, trips at 0.13 to 0.22 V, under the 0.31 V of the lowest code
Ndetectp   vrlow  closed vdd    vdd    pmos_rvt   l=300n  nfin=1      $ weak load, off once the window closes
Nclear     vrlow  enx    vdd    vdd    pmos_lvt   l=20n   nfin=1      $ clears the detector while disabled, so the reset meets no fight
Nsetp      closed vrlow  vdd    vdd    pmos_lvt   l=20n   nfin=2      $ closes the window, overpowers the keeper
Nresetn    closed enb    vss    vss    nmos_lvt   l=20n   nfin=2      $ reopens it while disabled, against a set left on
Nclosedp   closedb closed vdd   vdd    pmos_lvt   l=20n   nfin=1      $ minimum, drives three gates
Nclosedn   closedb closed vss   vss    nmos_lvt   l=20n   nfin=1      $ pair of Nclosedp
Nkeepn     closed closedb vss   vss    nmos_rvt   l=40n   nfin=1      $ weak, holds the window open against leakage
Nwindowpa  startb enx    vdd    vdd    pmos_lvt   l=20n   nfin=1      $ NAND, startb low only inside the window
Nwindowpb  startb closedb vdd   vdd    pmos_lvt   l=20n   nfin=1
Nwindowna  startb enx    window vss    nmos_lvt   l=20n   nfin=1
Nwindownb  window closedb vss   vss    nmos_lvt   l=20n   nfin=1
Nstartp    start  startb vdd    vdd    pmos_lvt   l=20n   nfin=1      $ minimum, drives two 4-fin holds
Nstartn    start  startb vss    vss    nmos_lvt   l=20n   nfin=1      $ pair of Nstartp

* start devices, the same pair on every node, off but for x0 and x3
Nstart0an  x0     start  vss    vss    nmos_lvt   l=20n   nfin=4      $ 4 fins, f moves under 0.2 % at tt
Nstart0ap  x0     vdd    vdd    vdd    pmos_lvt   l=20n   nfin=4
Nstart0bn  xb0    vss    vss    vss    nmos_lvt   l=20n   nfin=4
Nstart0bp  xb0    vdd    vdd    vdd    pmos_lvt   l=20n   nfin=4
Nstart1an  x1     vss    vss    vss    nmos_lvt   l=20n   nfin=4
Nstart1ap  x1     vdd    vdd    vdd    pmos_lvt   l=20n   nfin=4
Nstart1bn  xb1    vss    vss    vss    nmos_lvt   l=20n   nfin=4
Nstart1bp  xb1    vdd    vdd    vdd    pmos_lvt   l=20n   nfin=4
Nstart2an  x2     vss    vss    vss    nmos_lvt   l=20n   nfin=4
Nstart2ap  x2     vdd    vdd    vdd    pmos_lvt   l=20n   nfin=4
Nstart2bn  xb2    vss    vss    vss    nmos_lvt   l=20n   nfin=4
Nstart2bp  xb2    vdd    vdd    vdd    pmos_lvt   l=20n   nfin=4
Nstart3an  x3     start  vss    vss    nmos_lvt   l=20n   nfin=4      $ as on x0
Nstart3ap  x3     vdd    vdd    vdd    pmos_lvt   l=20n   nfin=4
Nstart3bn  xb3    vss    vss    vss    nmos_lvt   l=20n   nfin=4
Nstart3bp  xb3    vdd    vdd    vdd    pmos_lvt   l=20n   nfin=4

* ----------------------------------------------------------------------------
* Mid line drivers
* ----------------------------------------------------------------------------
* Two own inverters after the kit inverter drive each mid line, the last sized
* to its bank. A cleared bit charges the line into inverted capacitors, so the
* PMOS is 1.5 x the NMOS.
Nmdrv0ap   m0x    m0k    vdd    vdd    pmos_lvt   l=20n   nfin=2
Nmdrv0an   m0x    m0k    vss    vss    nmos_lvt   l=20n   nfin=1
Nmdrv0bp   m0b    m0x    vdd    vdd    pmos_lvt   l=20n   nfin=6      $ 160 fins of bank, tau near 0.1 ns
Nmdrv0bn   m0b    m0x    vss    vss    nmos_lvt   l=20n   nfin=4
Nmdrv1ap   m1x    m1k    vdd    vdd    pmos_lvt   l=20n   nfin=3
Nmdrv1an   m1x    m1k    vss    vss    nmos_lvt   l=20n   nfin=2
Nmdrv1bp   m1b    m1x    vdd    vdd    pmos_lvt   l=20n   nfin=12     $ 320 fins
Nmdrv1bn   m1b    m1x    vss    vss    nmos_lvt   l=20n   nfin=8
Nmdrv2ap   m2x    m2k    vdd    vdd    pmos_lvt   l=20n   nfin=5
Nmdrv2an   m2x    m2k    vss    vss    nmos_lvt   l=20n   nfin=3
Nmdrv2bp   m2b    m2x    vdd    vdd    pmos_lvt   l=20n   nfin=24     $ 640 fins
Nmdrv2bn   m2b    m2x    vss    vss    nmos_lvt   l=20n   nfin=16
Nmdrv3ap   m3x    m3k    vdd    vdd    pmos_lvt   l=20n   nfin=9
Nmdrv3an   m3x    m3k    vss    vss    nmos_lvt   l=20n   nfin=6
Nmdrv3bp   m3b    m3x    vdd    vdd    pmos_lvt   l=20n   nfin=48     $ 1,280 fins, 16 x the kit INVx1
Nmdrv3bn   m3b    m3x    vss    vss    nmos_lvt   l=20n   nfin=32

* ----------------------------------------------------------------------------
* Mid and narrow banks
* ----------------------------------------------------------------------------
* Same PMOS capacitor in both banks, so the mid step over the narrow
* span holds over corners. Each bit loads all eight ring nodes.
Nmid0_x0   m0b    x0     m0b    vdd    pmos_lvt   l=100n  nfin=20     $ 20 fins a node, about 3 % a step
Nmid0_xb0  m0b    xb0    m0b    vdd    pmos_lvt   l=100n  nfin=20
Nmid0_x1   m0b    x1     m0b    vdd    pmos_lvt   l=100n  nfin=20
Nmid0_xb1  m0b    xb1    m0b    vdd    pmos_lvt   l=100n  nfin=20
Nmid0_x2   m0b    x2     m0b    vdd    pmos_lvt   l=100n  nfin=20
Nmid0_xb2  m0b    xb2    m0b    vdd    pmos_lvt   l=100n  nfin=20
Nmid0_x3   m0b    x3     m0b    vdd    pmos_lvt   l=100n  nfin=20
Nmid0_xb3  m0b    xb3    m0b    vdd    pmos_lvt   l=100n  nfin=20
Nmid1_x0   m1b    x0     m1b    vdd    pmos_lvt   l=100n  nfin=40     $ 2 x LSB
Nmid1_xb0  m1b    xb0    m1b    vdd    pmos_lvt   l=100n  nfin=40
Nmid1_x1   m1b    x1     m1b    vdd    pmos_lvt   l=100n  nfin=40
Nmid1_xb1  m1b    xb1    m1b    vdd    pmos_lvt   l=100n  nfin=40
Nmid1_x2   m1b    x2     m1b    vdd    pmos_lvt   l=100n  nfin=40
Nmid1_xb2  m1b    xb2    m1b    vdd    pmos_lvt   l=100n  nfin=40
Nmid1_x3   m1b    x3     m1b    vdd    pmos_lvt   l=100n  nfin=40
Nmid1_xb3  m1b    xb3    m1b    vdd    pmos_lvt   l=100n  nfin=40
Nmid2_x0   m2b    x0     m2b    vdd    pmos_lvt   l=100n  nfin=80     $ 4 x LSB
Nmid2_xb0  m2b    xb0    m2b    vdd    pmos_lvt   l=100n  nfin=80
Nmid2_x1   m2b    x1     m2b    vdd    pmos_lvt   l=100n  nfin=80
Nmid2_xb1  m2b    xb1    m2b    vdd    pmos_lvt   l=100n  nfin=80
Nmid2_x2   m2b    x2     m2b    vdd    pmos_lvt   l=100n  nfin=80
Nmid2_xb2  m2b    xb2    m2b    vdd    pmos_lvt   l=100n  nfin=80
Nmid2_x3   m2b    x3     m2b    vdd    pmos_lvt   l=100n  nfin=80
Nmid2_xb3  m2b    xb3    m2b    vdd    pmos_lvt   l=100n  nfin=80
Nmid3_x0   m3b    x0     m3b    vdd    pmos_lvt   l=100n  nfin=160    $ 8 x LSB
Nmid3_xb0  m3b    xb0    m3b    vdd    pmos_lvt   l=100n  nfin=160
Nmid3_x1   m3b    x1     m3b    vdd    pmos_lvt   l=100n  nfin=160
Nmid3_xb1  m3b    xb1    m3b    vdd    pmos_lvt   l=100n  nfin=160
Nmid3_x2   m3b    x2     m3b    vdd    pmos_lvt   l=100n  nfin=160
Nmid3_xb2  m3b    xb2    m3b    vdd    pmos_lvt   l=100n  nfin=160
Nmid3_x3   m3b    x3     m3b    vdd    pmos_lvt   l=100n  nfin=160
Nmid3_xb3  m3b    xb3    m3b    vdd    pmos_lvt   l=100n  nfin=160
Nnar0_x0   n0b    x0     n0b    vdd    pmos_lvt   l=100n  nfin=2      $ 2 fins a node, mid LSB / 10
Nnar0_xb0  n0b    xb0    n0b    vdd    pmos_lvt   l=100n  nfin=2
Nnar0_x1   n0b    x1     n0b    vdd    pmos_lvt   l=100n  nfin=2
Nnar0_xb1  n0b    xb1    n0b    vdd    pmos_lvt   l=100n  nfin=2
Nnar0_x2   n0b    x2     n0b    vdd    pmos_lvt   l=100n  nfin=2
Nnar0_xb2  n0b    xb2    n0b    vdd    pmos_lvt   l=100n  nfin=2
Nnar0_x3   n0b    x3     n0b    vdd    pmos_lvt   l=100n  nfin=2
Nnar0_xb3  n0b    xb3    n0b    vdd    pmos_lvt   l=100n  nfin=2
Nnar1_x0   n1b    x0     n1b    vdd    pmos_lvt   l=100n  nfin=4      $ 2 x LSB
Nnar1_xb0  n1b    xb0    n1b    vdd    pmos_lvt   l=100n  nfin=4
Nnar1_x1   n1b    x1     n1b    vdd    pmos_lvt   l=100n  nfin=4
Nnar1_xb1  n1b    xb1    n1b    vdd    pmos_lvt   l=100n  nfin=4
Nnar1_x2   n1b    x2     n1b    vdd    pmos_lvt   l=100n  nfin=4
Nnar1_xb2  n1b    xb2    n1b    vdd    pmos_lvt   l=100n  nfin=4
Nnar1_x3   n1b    x3     n1b    vdd    pmos_lvt   l=100n  nfin=4
Nnar1_xb3  n1b    xb3    n1b    vdd    pmos_lvt   l=100n  nfin=4
Nnar2_x0   n2b    x0     n2b    vdd    pmos_lvt   l=100n  nfin=8      $ 4 x LSB
Nnar2_xb0  n2b    xb0    n2b    vdd    pmos_lvt   l=100n  nfin=8
Nnar2_x1   n2b    x1     n2b    vdd    pmos_lvt   l=100n  nfin=8
Nnar2_xb1  n2b    xb1    n2b    vdd    pmos_lvt   l=100n  nfin=8
Nnar2_x2   n2b    x2     n2b    vdd    pmos_lvt   l=100n  nfin=8
Nnar2_xb2  n2b    xb2    n2b    vdd    pmos_lvt   l=100n  nfin=8
Nnar2_x3   n2b    x3     n2b    vdd    pmos_lvt   l=100n  nfin=8
Nnar2_xb3  n2b    xb3    n2b    vdd    pmos_lvt   l=100n  nfin=8
Nnar3_x0   n3b    x0     n3b    vdd    pmos_lvt   l=100n  nfin=16     $ 8 x LSB
Nnar3_xb0  n3b    xb0    n3b    vdd    pmos_lvt   l=100n  nfin=16
Nnar3_x1   n3b    x1     n3b    vdd    pmos_lvt   l=100n  nfin=16
Nnar3_xb1  n3b    xb1    n3b    vdd    pmos_lvt   l=100n  nfin=16
Nnar3_x2   n3b    x2     n3b    vdd    pmos_lvt   l=100n  nfin=16
Nnar3_xb2  n3b    xb2    n3b    vdd    pmos_lvt   l=100n  nfin=16
Nnar3_x3   n3b    x3     n3b    vdd    pmos_lvt   l=100n  nfin=16
Nnar3_xb3  n3b    xb3    n3b    vdd    pmos_lvt   l=100n  nfin=16

* ----------------------------------------------------------------------------
* Fine matrix and dithered cells
* ----------------------------------------------------------------------------
* One fin of PMOS capacitor is the unit load. Cells of 64 units or more
* are split over a complementary pair and the rest sit on single nodes,
* placed so that every node carries the same number of units.
Nf0_xb2    f0b    xb2    f0b    vdd    pmos_lvt   l=20n   nfin=1      $ unit load, 0.12 MHz at 3.5 GHz
Nf1_x2     f1b    x2     f1b    vdd    pmos_lvt   l=20n   nfin=2
Nf2_xb1    f2b    xb1    f2b    vdd    pmos_lvt   l=20n   nfin=4
Nf3_x1     f3b    x1     f3b    vdd    pmos_lvt   l=20n   nfin=8
Nf4_xb3    f4b    xb3    f4b    vdd    pmos_lvt   l=20n   nfin=16
Nf5_xb2    f5b    xb2    f5b    vdd    pmos_lvt   l=20n   nfin=2
Nf6_x2     f6b    x2     f6b    vdd    pmos_lvt   l=20n   nfin=4
Nf7_xb1    f7b    xb1    f7b    vdd    pmos_lvt   l=20n   nfin=8
Nf8_xb3    f8b    xb3    f8b    vdd    pmos_lvt   l=20n   nfin=16
Nf9_x1     f9b    x1     f9b    vdd    pmos_lvt   l=20n   nfin=32
Nf10_xb2   f10b   xb2    f10b   vdd    pmos_lvt   l=20n   nfin=4
Nf11_x2    f11b   x2     f11b   vdd    pmos_lvt   l=20n   nfin=8
Nf12_x1    f12b   x1     f12b   vdd    pmos_lvt   l=20n   nfin=16
Nf13_xb1   f13b   xb1    f13b   vdd    pmos_lvt   l=20n   nfin=32
Nf14_x2    f14b   x2     f14b   vdd    pmos_lvt   l=20n   nfin=32
Nf14_xb2   f14b   xb2    f14b   vdd    pmos_lvt   l=20n   nfin=32
Nf15_xb2   f15b   xb2    f15b   vdd    pmos_lvt   l=20n   nfin=8
Nf16_xb1   f16b   xb1    f16b   vdd    pmos_lvt   l=20n   nfin=16
Nf17_x2    f17b   x2     f17b   vdd    pmos_lvt   l=20n   nfin=32
Nf18_x3    f18b   x3     f18b   vdd    pmos_lvt   l=20n   nfin=32
Nf18_xb3   f18b   xb3    f18b   vdd    pmos_lvt   l=20n   nfin=32
Nf19_x3    f19b   x3     f19b   vdd    pmos_lvt   l=20n   nfin=64
Nf19_xb3   f19b   xb3    f19b   vdd    pmos_lvt   l=20n   nfin=64
Nf20_x2    f20b   x2     f20b   vdd    pmos_lvt   l=20n   nfin=16
Nf21_xb2   f21b   xb2    f21b   vdd    pmos_lvt   l=20n   nfin=32
Nf22_x2    f22b   x2     f22b   vdd    pmos_lvt   l=20n   nfin=32
Nf22_xb2   f22b   xb2    f22b   vdd    pmos_lvt   l=20n   nfin=32
Nf23_x3    f23b   x3     f23b   vdd    pmos_lvt   l=20n   nfin=64
Nf23_xb3   f23b   xb3    f23b   vdd    pmos_lvt   l=20n   nfin=64
Nf24_x1    f24b   x1     f24b   vdd    pmos_lvt   l=20n   nfin=128
Nf24_xb1   f24b   xb1    f24b   vdd    pmos_lvt   l=20n   nfin=128
Nf25_x3    f25b   x3     f25b   vdd    pmos_lvt   l=20n   nfin=32
Nf26_x3    f26b   x3     f26b   vdd    pmos_lvt   l=20n   nfin=32
Nf26_xb3   f26b   xb3    f26b   vdd    pmos_lvt   l=20n   nfin=32
Nf27_x1    f27b   x1     f27b   vdd    pmos_lvt   l=20n   nfin=64
Nf27_xb1   f27b   xb1    f27b   vdd    pmos_lvt   l=20n   nfin=64
Nf28_x2    f28b   x2     f28b   vdd    pmos_lvt   l=20n   nfin=128
Nf28_xb2   f28b   xb2    f28b   vdd    pmos_lvt   l=20n   nfin=128
Nf29_x0    f29b   x0     f29b   vdd    pmos_lvt   l=20n   nfin=256
Nf29_xb0   f29b   xb0    f29b   vdd    pmos_lvt   l=20n   nfin=256
Nd0_x3     d0b    x3     d0b    vdd    pmos_lvt   l=20n   nfin=1
Nd1_x3     d1b    x3     d1b    vdd    pmos_lvt   l=20n   nfin=2
Nd2_x3     d2b    x3     d2b    vdd    pmos_lvt   l=20n   nfin=4
Nd3_x3     d3b    x3     d3b    vdd    pmos_lvt   l=20n   nfin=8
Nd4_xb2    d4b    xb2    d4b    vdd    pmos_lvt   l=20n   nfin=16
Nd5_xb3    d5b    xb3    d5b    vdd    pmos_lvt   l=20n   nfin=1
Nd6_xb3    d6b    xb3    d6b    vdd    pmos_lvt   l=20n   nfin=2
Nd7_xb3    d7b    xb3    d7b    vdd    pmos_lvt   l=20n   nfin=4
Nd8_xb3    d8b    xb3    d8b    vdd    pmos_lvt   l=20n   nfin=8
Nd9_x3     d9b    x3     d9b    vdd    pmos_lvt   l=20n   nfin=16
Nd10_xb2   d10b   xb2    d10b   vdd    pmos_lvt   l=20n   nfin=1
Nd11_x2    d11b   x2     d11b   vdd    pmos_lvt   l=20n   nfin=2
Nd12_xb1   d12b   xb1    d12b   vdd    pmos_lvt   l=20n   nfin=4
Nd13_x1    d13b   x1     d13b   vdd    pmos_lvt   l=20n   nfin=8
Nd14_xb3   d14b   xb3    d14b   vdd    pmos_lvt   l=20n   nfin=16

* ----------------------------------------------------------------------------
* Restorers
* ----------------------------------------------------------------------------
* A differential-to-CMOS stage on vdd for each complementary pair.
Nrest0an   o0     x0     vss    vss    nmos_slvt  l=20n   nfin=12     $ slvt, flips the pair from vr = 0.35 V
Nrest0bn   o4     xb0    vss    vss    nmos_slvt  l=20n   nfin=12
Nrest0ap   o0     o4     vdd    vdd    pmos_lvt   l=20n   nfin=2      $ weak cross pair, keeps the input stage in charge
Nrest0bp   o4     o0     vdd    vdd    pmos_lvt   l=20n   nfin=2
Nrest0z    o0     enb    vss    vss    nmos_lvt   l=20n   nfin=1      $ defined state when disabled
Nout0n     p0     o0     vss    vss    nmos_lvt   l=20n   nfin=4      $ drives 18 sampler pins and the divider
Nout0p     p0     o0     vdd    vdd    pmos_lvt   l=20n   nfin=6
Nout4n     p4     o4     vss    vss    nmos_lvt   l=20n   nfin=4
Nout4p     p4     o4     vdd    vdd    pmos_lvt   l=20n   nfin=6
Nrest1an   o1     xb1    vss    vss    nmos_slvt  l=20n   nfin=12
Nrest1bn   o5     x1     vss    vss    nmos_slvt  l=20n   nfin=12
Nrest1ap   o1     o5     vdd    vdd    pmos_lvt   l=20n   nfin=2
Nrest1bp   o5     o1     vdd    vdd    pmos_lvt   l=20n   nfin=2
Nrest1z    o1     enb    vss    vss    nmos_lvt   l=20n   nfin=1
Nout1n     p1     o1     vss    vss    nmos_lvt   l=20n   nfin=4
Nout1p     p1     o1     vdd    vdd    pmos_lvt   l=20n   nfin=6
Nout5n     p5     o5     vss    vss    nmos_lvt   l=20n   nfin=4
Nout5p     p5     o5     vdd    vdd    pmos_lvt   l=20n   nfin=6
Nrest2an   o2     x2     vss    vss    nmos_slvt  l=20n   nfin=12
Nrest2bn   o6     xb2    vss    vss    nmos_slvt  l=20n   nfin=12
Nrest2ap   o2     o6     vdd    vdd    pmos_lvt   l=20n   nfin=2
Nrest2bp   o6     o2     vdd    vdd    pmos_lvt   l=20n   nfin=2
Nrest2z    o2     enb    vss    vss    nmos_lvt   l=20n   nfin=1
Nout2n     p2     o2     vss    vss    nmos_lvt   l=20n   nfin=4
Nout2p     p2     o2     vdd    vdd    pmos_lvt   l=20n   nfin=6
Nout6n     p6     o6     vss    vss    nmos_lvt   l=20n   nfin=4
Nout6p     p6     o6     vdd    vdd    pmos_lvt   l=20n   nfin=6
Nrest3an   o3     xb3    vss    vss    nmos_slvt  l=20n   nfin=12
Nrest3bn   o7     x3     vss    vss    nmos_slvt  l=20n   nfin=12
Nrest3ap   o3     o7     vdd    vdd    pmos_lvt   l=20n   nfin=2
Nrest3bp   o7     o3     vdd    vdd    pmos_lvt   l=20n   nfin=2
Nrest3z    o3     enb    vss    vss    nmos_lvt   l=20n   nfin=1
Nout3n     p3     o3     vss    vss    nmos_lvt   l=20n   nfin=4
Nout3p     p3     o3     vdd    vdd    pmos_lvt   l=20n   nfin=6
Nout7n     p7     o7     vss    vss    nmos_lvt   l=20n   nfin=4
Nout7p     p7     o7     vdd    vdd    pmos_lvt   l=20n   nfin=6

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
Cw_enx     enx    vss    {cwire*cscale}
Cw_vr      vr     vss    {cwire*cscale}
Cw_wx0     wx0    vss    {cwire*cscale}
Cw_wx1     wx1    vss    {cwire*cscale}
Cw_wx2     wx2    vss    {cwire*cscale}
Cw_hg0     hg0    vss    {cwire*cscale}
Cw_hg1     hg1    vss    {cwire*cscale}
Cw_hg2     hg2    vss    {cwire*cscale}
Cw_x0      x0     vss    {cwire*cscale}
Cw_xb0     xb0    vss    {cwire*cscale}
Cw_x1      x1     vss    {cwire*cscale}
Cw_xb1     xb1    vss    {cwire*cscale}
Cw_x2      x2     vss    {cwire*cscale}
Cw_xb2     xb2    vss    {cwire*cscale}
Cw_x3      x3     vss    {cwire*cscale}
Cw_xb3     xb3    vss    {cwire*cscale}
Cw_o0      o0     vss    {cwire*cscale}
Cw_o1      o1     vss    {cwire*cscale}
Cw_o2      o2     vss    {cwire*cscale}
Cw_o3      o3     vss    {cwire*cscale}
Cw_o4      o4     vss    {cwire*cscale}
Cw_o5      o5     vss    {cwire*cscale}
Cw_o6      o6     vss    {cwire*cscale}
Cw_o7      o7     vss    {cwire*cscale}
Cw_p0      p0     vss    {cwire*cscale}
Cw_p1      p1     vss    {cwire*cscale}
Cw_p2      p2     vss    {cwire*cscale}
Cw_p3      p3     vss    {cwire*cscale}
Cw_p4      p4     vss    {cwire*cscale}
Cw_p5      p5     vss    {cwire*cscale}
Cw_p6      p6     vss    {cwire*cscale}
Cw_p7      p7     vss    {cwire*cscale}
Cw_enb     enb    vss    {cwire*cscale}
Cw_vrlow   vrlow  vss    {cwire*cscale}
Cw_closed  closed vss    {cwire*cscale}
Cw_closedb closedb vss   {cwire*cscale}
Cw_start   start  vss    {cwire*cscale}
Cw_startb  startb vss    {cwire*cscale}
Cw_window  window vss    {cwire*cscale}
Cw_w0b     w0b    vss    {cwire*cscale}
Cw_w1b     w1b    vss    {cwire*cscale}
Cw_w2b     w2b    vss    {cwire*cscale}
Cw_m0k     m0k    vss    {cwire*cscale}
Cw_m0x     m0x    vss    {cwire*cscale}
Cw_m1k     m1k    vss    {cwire*cscale}
Cw_m1x     m1x    vss    {cwire*cscale}
Cw_m2k     m2k    vss    {cwire*cscale}
Cw_m2x     m2x    vss    {cwire*cscale}
Cw_m3k     m3k    vss    {cwire*cscale}
Cw_m3x     m3x    vss    {cwire*cscale}
Cw_m0b     m0b    vss    {cwire*cscale}
Cw_m1b     m1b    vss    {cwire*cscale}
Cw_m2b     m2b    vss    {cwire*cscale}
Cw_m3b     m3b    vss    {cwire*cscale}
Cw_n0b     n0b    vss    {cwire*cscale}
Cw_n1b     n1b    vss    {cwire*cscale}
Cw_n2b     n2b    vss    {cwire*cscale}
Cw_n3b     n3b    vss    {cwire*cscale}
Cw_f0b     f0b    vss    {cwire*cscale}
Cw_f1b     f1b    vss    {cwire*cscale}
Cw_f2b     f2b    vss    {cwire*cscale}
Cw_f3b     f3b    vss    {cwire*cscale}
Cw_f4b     f4b    vss    {cwire*cscale}
Cw_f5b     f5b    vss    {cwire*cscale}
Cw_f6b     f6b    vss    {cwire*cscale}
Cw_f7b     f7b    vss    {cwire*cscale}
Cw_f8b     f8b    vss    {cwire*cscale}
Cw_f9b     f9b    vss    {cwire*cscale}
Cw_f10b    f10b   vss    {cwire*cscale}
Cw_f11b    f11b   vss    {cwire*cscale}
Cw_f12b    f12b   vss    {cwire*cscale}
Cw_f13b    f13b   vss    {cwire*cscale}
Cw_f14b    f14b   vss    {cwire*cscale}
Cw_f15b    f15b   vss    {cwire*cscale}
Cw_f16b    f16b   vss    {cwire*cscale}
Cw_f17b    f17b   vss    {cwire*cscale}
Cw_f18b    f18b   vss    {cwire*cscale}
Cw_f19b    f19b   vss    {cwire*cscale}
Cw_f20b    f20b   vss    {cwire*cscale}
Cw_f21b    f21b   vss    {cwire*cscale}
Cw_f22b    f22b   vss    {cwire*cscale}
Cw_f23b    f23b   vss    {cwire*cscale}
Cw_f24b    f24b   vss    {cwire*cscale}
Cw_f25b    f25b   vss    {cwire*cscale}
Cw_f26b    f26b   vss    {cwire*cscale}
Cw_f27b    f27b   vss    {cwire*cscale}
Cw_f28b    f28b   vss    {cwire*cscale}
Cw_f29b    f29b   vss    {cwire*cscale}
Cw_d0b     d0b    vss    {cwire*cscale}
Cw_d1b     d1b    vss    {cwire*cscale}
Cw_d2b     d2b    vss    {cwire*cscale}
Cw_d3b     d3b    vss    {cwire*cscale}
Cw_d4b     d4b    vss    {cwire*cscale}
Cw_d5b     d5b    vss    {cwire*cscale}
Cw_d6b     d6b    vss    {cwire*cscale}
Cw_d7b     d7b    vss    {cwire*cscale}
Cw_d8b     d8b    vss    {cwire*cscale}
Cw_d9b     d9b    vss    {cwire*cscale}
Cw_d10b    d10b   vss    {cwire*cscale}
Cw_d11b    d11b   vss    {cwire*cscale}
Cw_d12b    d12b   vss    {cwire*cscale}
Cw_d13b    d13b   vss    {cwire*cscale}
Cw_d14b    d14b   vss    {cwire*cscale}

.ends dco
