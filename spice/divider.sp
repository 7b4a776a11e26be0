* ============================================================================
* divider.sp   TSPC multi-modulus counter of ring cycles
* ============================================================================

* ----------------------------------------------------------------------------
* TSPC flip-flop, D = a & b, static q and qb
* ----------------------------------------------------------------------------

.subckt divider_dff a b ck q qb vdd vss

* gated master, NAND of a and b
Npa   n1   a    vdd  vdd  pmos_lvt  l=20n  nfin=1    $ minimum, precharges a few fF within half a cycle
Npb   n1   b    vdd  vdd  pmos_lvt  l=20n  nfin=1    $ as Npa
Npc   x    ck   n1   vdd  pmos_lvt  l=20n  nfin=2    $ third device in the pull-up stack, so 2 fins
Nna   x    a    n2   vss  nmos_lvt  l=20n  nfin=1    $ X may only fall while ck is high, so no clocked device here
Nnb   n2   b    vss  vss  nmos_lvt  l=20n  nfin=1    $ as Nna

* precharged middle stage
Npy   y    ck   vdd  vdd  pmos_lvt  l=20n  nfin=1    $ precharge in the low half cycle
Nny   y    x    n3   vss  nmos_lvt  l=20n  nfin=2    $ 2 fins, sets the clock-to-q race against the master
Nnc   n3   ck   vss  vss  nmos_lvt  l=20n  nfin=2    $ as Nny

* slave
Nps   s    y    vdd  vdd  pmos_lvt  l=20n  nfin=1    $ drives one inverter
Nns   s    y    n4   vss  nmos_lvt  l=20n  nfin=1    $ kept at 1 fin to shrink the glitch on s as y falls
Nnd   n4   ck   vss  vss  nmos_lvt  l=20n  nfin=1    $ as Nns

* static outputs
Npq   q    s    vdd  vdd  pmos_lvt  l=20n  nfin=2    $ q drives the count port, carry logic and the copy
Nnq   q    s    vss  vss  nmos_lvt  l=20n  nfin=2    $ as Npq
Npr   qb   q    vdd  vdd  pmos_lvt  l=20n  nfin=1    $ qb only drives the carry logic and one pass gate
Nnr   qb   q    vss  vss  nmos_lvt  l=20n  nfin=1    $ as Npr

* wire load
Cw1   n1   vss  {cwire*cscale}
Cw2   x    vss  {cwire*cscale}
Cw3   n2   vss  {cwire*cscale}
Cw4   y    vss  {cwire*cscale}
Cw5   n3   vss  {cwire*cscale}
Cw6   s    vss  {cwire*cscale}
Cw7   n4   vss  {cwire*cscale}

.ends divider_dff

* ----------------------------------------------------------------------------
* Count copy, C2MOS latch open while ckh is high
* ----------------------------------------------------------------------------

.subckt divider_copy d ck ckh q vdd vss

Npd   n1   d    vdd  vdd  pmos_lvt  l=20n  nfin=1    $ minimum, one inverter load
Npc   o    ck   n1   vdd  pmos_lvt  l=20n  nfin=1    $ ck is the complement of ckh
Nnc   o    ckh  n2   vss  nmos_lvt  l=20n  nfin=1    $ minimum
Nnd   n2   d    vss  vss  nmos_lvt  l=20n  nfin=1    $ minimum
Npq   q    o    vdd  vdd  pmos_lvt  l=20n  nfin=1    $ drives one count sampler
Nnq   q    o    vss  vss  nmos_lvt  l=20n  nfin=1    $ as Npq

* wire load
Cw1   n1   vss  {cwire*cscale}
Cw2   o    vss  {cwire*cscale}
Cw3   n2   vss  {cwire*cscale}

.ends divider_copy

* ----------------------------------------------------------------------------
* Divider
* ----------------------------------------------------------------------------

.subckt divider ck ckh md0 md1 md2 md3 md4 rst cnt0 cnt1 cnt2 cnt3 cnt4
+ cnth0 cnth1 cnth2 cnth3 cnth4 ckdiv vdd vss

* clock buffers
* The ring phases carry equal loads, so the counter's 41 clock fins hang on
* these buffers, not on p0. Both are alike so that p0 and p4 see the same load.
Nck1n  ckb   ck    vss  vss  nmos_lvt  l=20n  nfin=1    $ minimum, 2 fins on the ring phase
Nck1p  ckb   ck    vdd  vdd  pmos_lvt  l=20n  nfin=1    $ as Nck1n
Nck2n  ckd   ckb   vss  vss  nmos_lvt  l=20n  nfin=4    $ fan-out 4 from Nck1n, 5 into the 41 clock fins
Nck2p  ckd   ckb   vdd  vdd  pmos_lvt  l=20n  nfin=4    $ as Nck2n
Nckh1n ckhb  ckh   vss  vss  nmos_lvt  l=20n  nfin=1    $ as Nck1n
Nckh1p ckhb  ckh   vdd  vdd  pmos_lvt  l=20n  nfin=1    $ as Nck1n
Nckh2n ckhd  ckhb  vss  vss  nmos_lvt  l=20n  nfin=4    $ as Nck2n, so p4 sees the load of p0
Nckh2p ckhd  ckhb  vdd  vdd  pmos_lvt  l=20n  nfin=4    $ as Nck2n

* control inputs
Xmd0  vss  vdd  md0  mdb0  INVx1_ASAP7_75t_R
Xmd1  vss  vdd  md1  mdb1  INVx1_ASAP7_75t_R
Xmd2  vss  vdd  md2  mdb2  INVx1_ASAP7_75t_R
Xmd3  vss  vdd  md3  mdb3  INVx1_ASAP7_75t_R
Xmd4  vss  vdd  md4  mdb4  INVx1_ASAP7_75t_R
Xrst  vss  vdd  rst  rstb  INVx1_ASAP7_75t_R

* modulus 32 is coded as zero, nz = (md != 0)
Nz1   nz   mdb0 vdd  vdd  pmos_lvt  l=20n  nfin=1    $ static decode, speed does not matter
Nz2   nz   mdb1 vdd  vdd  pmos_lvt  l=20n  nfin=1    $ as Nz1
Nz3   nz   mdb2 vdd  vdd  pmos_lvt  l=20n  nfin=1    $ as Nz1
Nz4   nz   mdb3 vdd  vdd  pmos_lvt  l=20n  nfin=1    $ as Nz1
Nz5   nz   mdb4 vdd  vdd  pmos_lvt  l=20n  nfin=1    $ as Nz1
Nz6   nz   mdb0 z1   vss  nmos_lvt  l=20n  nfin=1    $ as Nz1
Nz7   z1   mdb1 z2   vss  nmos_lvt  l=20n  nfin=1    $ as Nz1
Nz8   z2   mdb2 z3   vss  nmos_lvt  l=20n  nfin=1    $ as Nz1
Nz9   z3   mdb3 z4   vss  nmos_lvt  l=20n  nfin=1    $ as Nz1
Nz10  z4   mdb4 vss  vss  nmos_lvt  l=20n  nfin=1    $ as Nz1
Nz11  nzb  nz   vdd  vdd  pmos_lvt  l=20n  nfin=1    $ as Nz1
Nz12  nzb  nz   vss  vss  nmos_lvt  l=20n  nfin=1    $ as Nz1

* count flip-flops, D = inc & clrb
Xq0   qb0  clrb ckd  cnt0 qb0  vdd  vss  divider_dff
Xq1   inc1 clrb ckd  cnt1 qb1  vdd  vss  divider_dff
Xq2   inc2 clrb ckd  cnt2 qb2  vdd  vss  divider_dff
Xq3   inc3 clrb ckd  cnt3 qb3  vdd  vss  divider_dff
Xq4   inc4 clrb ckd  cnt4 qb4  vdd  vss  divider_dff

* carry chain
Nc1   c2b  cnt0 vdd  vdd  pmos_lvt  l=20n  nfin=1    $ NAND2, carry path sized for 8 GHz at ff
Nc2   c2b  cnt1 vdd  vdd  pmos_lvt  l=20n  nfin=1    $ as Nc1
Nc3   c2b  cnt0 k1   vss  nmos_lvt  l=20n  nfin=2    $ series pair doubled
Nc4   k1   cnt1 vss  vss  nmos_lvt  l=20n  nfin=2    $ as Nc3
Nc5   c2   c2b  vdd  vdd  pmos_lvt  l=20n  nfin=1    $ inverter, two pass gates
Nc6   c2   c2b  vss  vss  nmos_lvt  l=20n  nfin=1    $ as Nc5
Nc7   k2   c2b  vdd  vdd  pmos_lvt  l=20n  nfin=2    $ NOR2 series pair doubled
Nc8   c3   qb2  k2   vdd  pmos_lvt  l=20n  nfin=2    $ as Nc7
Nc9   c3   c2b  vss  vss  nmos_lvt  l=20n  nfin=1    $ NOR2 pull-down
Nc10  c3   qb2  vss  vss  nmos_lvt  l=20n  nfin=1    $ as Nc9
Nc11  c3b  c3   vdd  vdd  pmos_lvt  l=20n  nfin=1    $ inverter, two pass gates
Nc12  c3b  c3   vss  vss  nmos_lvt  l=20n  nfin=1    $ as Nc11
Nc13  c4b  c3   vdd  vdd  pmos_lvt  l=20n  nfin=1    $ NAND2, as Nc1
Nc14  c4b  cnt3 vdd  vdd  pmos_lvt  l=20n  nfin=1    $ as Nc1
Nc15  c4b  c3   k3   vss  nmos_lvt  l=20n  nfin=2    $ as Nc3
Nc16  k3   cnt3 vss  vss  nmos_lvt  l=20n  nfin=2    $ as Nc3
Nc17  c4   c4b  vdd  vdd  pmos_lvt  l=20n  nfin=1    $ inverter, two pass gates
Nc18  c4   c4b  vss  vss  nmos_lvt  l=20n  nfin=1    $ as Nc17
Nc19  c5b  c4   vdd  vdd  pmos_lvt  l=20n  nfin=1    $ NAND2, count 31 only for modulus 32
Nc20  c5b  cnt4 vdd  vdd  pmos_lvt  l=20n  nfin=1    $ as Nc19
Nc21  c5b  c4   k4   vss  nmos_lvt  l=20n  nfin=1    $ as Nc19
Nc22  k4   cnt4 vss  vss  nmos_lvt  l=20n  nfin=1    $ as Nc19
Nc23  wrap c5b  vdd  vdd  pmos_lvt  l=20n  nfin=1    $ NAND2, wrap = c5 | nz
Nc24  wrap nzb  vdd  vdd  pmos_lvt  l=20n  nfin=1    $ as Nc23
Nc25  wrap c5b  k5   vss  nmos_lvt  l=20n  nfin=1    $ as Nc23
Nc26  k5   nzb  vss  vss  nmos_lvt  l=20n  nfin=1    $ as Nc23

* increment, inc = cnt xor carry, pass-gate multiplexers
Nt1   inc1 cnt0 qb1  vss  nmos_lvt  l=20n  nfin=1    $ carry 1 passes qb1
Nt2   inc1 qb0  qb1  vdd  pmos_lvt  l=20n  nfin=1    $ as Nt1
Nt3   inc1 qb0  cnt1 vss  nmos_lvt  l=20n  nfin=1    $ carry 0 passes cnt1
Nt4   inc1 cnt0 cnt1 vdd  pmos_lvt  l=20n  nfin=1    $ as Nt3
Nt5   inc2 c2   qb2  vss  nmos_lvt  l=20n  nfin=1    $ as Nt1
Nt6   inc2 c2b  qb2  vdd  pmos_lvt  l=20n  nfin=1    $ as Nt1
Nt7   inc2 c2b  cnt2 vss  nmos_lvt  l=20n  nfin=1    $ as Nt3
Nt8   inc2 c2   cnt2 vdd  pmos_lvt  l=20n  nfin=1    $ as Nt3
Nt9   inc3 c3   qb3  vss  nmos_lvt  l=20n  nfin=1    $ as Nt1
Nt10  inc3 c3b  qb3  vdd  pmos_lvt  l=20n  nfin=1    $ as Nt1
Nt11  inc3 c3b  cnt3 vss  nmos_lvt  l=20n  nfin=1    $ as Nt3
Nt12  inc3 c3   cnt3 vdd  pmos_lvt  l=20n  nfin=1    $ as Nt3
Nt13  inc4 c4   qb4  vss  nmos_lvt  l=20n  nfin=1    $ as Nt1
Nt14  inc4 c4b  qb4  vdd  pmos_lvt  l=20n  nfin=1    $ as Nt1
Nt15  inc4 c4b  cnt4 vss  nmos_lvt  l=20n  nfin=1    $ as Nt3
Nt16  inc4 c4   cnt4 vdd  pmos_lvt  l=20n  nfin=1    $ as Nt3

* terminal count, tc = (inc covers every bit of md)
* The first value of inc whose ones cover those of md is md itself, because the
* count only rises from zero, so a superset test replaces a full comparator.
Ng1   g1   qb0  a1   vdd  pmos_lvt  l=20n  nfin=1    $ OAI222, static pull-up pairs
Ng2   a1   mdb0 vdd  vdd  pmos_lvt  l=20n  nfin=1    $ as Ng1
Ng3   g1   inc1 a2   vdd  pmos_lvt  l=20n  nfin=1    $ as Ng1
Ng4   a2   mdb1 vdd  vdd  pmos_lvt  l=20n  nfin=1    $ as Ng1
Ng5   g1   inc2 a3   vdd  pmos_lvt  l=20n  nfin=1    $ as Ng1
Ng6   a3   mdb2 vdd  vdd  pmos_lvt  l=20n  nfin=1    $ as Ng1
Ng7   g1   qb0  b1   vss  nmos_lvt  l=20n  nfin=2    $ three-high stack, 2 fins
Ng8   g1   mdb0 b1   vss  nmos_lvt  l=20n  nfin=2    $ as Ng7
Ng9   b1   inc1 b2   vss  nmos_lvt  l=20n  nfin=2    $ as Ng7
Ng10  b1   mdb1 b2   vss  nmos_lvt  l=20n  nfin=2    $ as Ng7
Ng11  b2   inc2 vss  vss  nmos_lvt  l=20n  nfin=2    $ as Ng7
Ng12  b2   mdb2 vss  vss  nmos_lvt  l=20n  nfin=2    $ as Ng7
Ng13  g2   inc3 a4   vdd  pmos_lvt  l=20n  nfin=1    $ OAI221, as Ng1
Ng14  a4   mdb3 vdd  vdd  pmos_lvt  l=20n  nfin=1    $ as Ng1
Ng15  g2   inc4 a5   vdd  pmos_lvt  l=20n  nfin=1    $ as Ng1
Ng16  a5   mdb4 vdd  vdd  pmos_lvt  l=20n  nfin=1    $ as Ng1
Ng17  g2   wrap vdd  vdd  pmos_lvt  l=20n  nfin=1    $ as Ng1
Ng18  g2   inc3 b3   vss  nmos_lvt  l=20n  nfin=2    $ as Ng7
Ng19  g2   mdb3 b3   vss  nmos_lvt  l=20n  nfin=2    $ as Ng7
Ng20  b3   inc4 b4   vss  nmos_lvt  l=20n  nfin=2    $ as Ng7
Ng21  b3   mdb4 b4   vss  nmos_lvt  l=20n  nfin=2    $ as Ng7
Ng22  b4   wrap vss  vss  nmos_lvt  l=20n  nfin=2    $ as Ng7

* clear, clr = rst | tc
Nr1   clr  rstb vdd  vdd  pmos_lvt  l=20n  nfin=1    $ OAI21
Nr2   clr  g1   a6   vdd  pmos_lvt  l=20n  nfin=2    $ series pair doubled
Nr3   a6   g2   vdd  vdd  pmos_lvt  l=20n  nfin=2    $ as Nr2
Nr4   clr  rstb b5   vss  nmos_lvt  l=20n  nfin=2    $ series with the g pair
Nr5   b5   g1   vss  vss  nmos_lvt  l=20n  nfin=2    $ as Nr4
Nr6   b5   g2   vss  vss  nmos_lvt  l=20n  nfin=2    $ as Nr4
Nr7   clrb clr  vdd  vdd  pmos_lvt  l=20n  nfin=2    $ fans out to six flip-flops
Nr8   clrb clr  vss  vss  nmos_lvt  l=20n  nfin=2    $ as Nr7

* half count, set = (inc covers every bit of N = M/2)
Nh1   g3   qb0  a7   vdd  pmos_lvt  l=20n  nfin=1    $ as Ng1
Nh2   a7   mdb1 vdd  vdd  pmos_lvt  l=20n  nfin=1    $ as Ng1
Nh3   g3   inc1 a8   vdd  pmos_lvt  l=20n  nfin=1    $ as Ng1
Nh4   a8   mdb2 vdd  vdd  pmos_lvt  l=20n  nfin=1    $ as Ng1
Nh5   g3   inc2 a9   vdd  pmos_lvt  l=20n  nfin=1    $ as Ng1
Nh6   a9   mdb3 vdd  vdd  pmos_lvt  l=20n  nfin=1    $ as Ng1
Nh7   g3   qb0  b6   vss  nmos_lvt  l=20n  nfin=1    $ off the critical path, minimum
Nh8   g3   mdb1 b6   vss  nmos_lvt  l=20n  nfin=1    $ as Nh7
Nh9   b6   inc1 b7   vss  nmos_lvt  l=20n  nfin=1    $ as Nh7
Nh10  b6   mdb2 b7   vss  nmos_lvt  l=20n  nfin=1    $ as Nh7
Nh11  b7   inc2 vss  vss  nmos_lvt  l=20n  nfin=1    $ as Nh7
Nh12  b7   mdb3 vss  vss  nmos_lvt  l=20n  nfin=1    $ as Nh7
Nh13  g4   inc3 a10  vdd  pmos_lvt  l=20n  nfin=1    $ OAI22, as Ng1
Nh14  a10  mdb4 vdd  vdd  pmos_lvt  l=20n  nfin=1    $ as Ng1
Nh15  g4   inc4 a11  vdd  pmos_lvt  l=20n  nfin=1    $ as Ng1
Nh16  a11  nz   vdd  vdd  pmos_lvt  l=20n  nfin=1    $ as Ng1
Nh17  g4   inc3 b8   vss  nmos_lvt  l=20n  nfin=1    $ as Nh7
Nh18  g4   mdb4 b8   vss  nmos_lvt  l=20n  nfin=1    $ as Nh7
Nh19  b8   inc4 vss  vss  nmos_lvt  l=20n  nfin=1    $ as Nh7
Nh20  b8   nz   vss  vss  nmos_lvt  l=20n  nfin=1    $ as Nh7

* reference-rate output, sticky from count N until the wrap
Nh21  hset ckdivb vdd vdd pmos_lvt  l=20n  nfin=1    $ OAI21, hset = ckdiv | set
Nh22  hset g3   a12  vdd  pmos_lvt  l=20n  nfin=1    $ as Nh21
Nh23  a12  g4   vdd  vdd  pmos_lvt  l=20n  nfin=1    $ as Nh21
Nh24  hset ckdivb b9 vss  nmos_lvt  l=20n  nfin=1    $ as Nh21
Nh25  b9   g3   vss  vss  nmos_lvt  l=20n  nfin=1    $ as Nh21
Nh26  b9   g4   vss  vss  nmos_lvt  l=20n  nfin=1    $ as Nh21
Xh    hset clrb ckd  ckdiv ckdivb vdd vss  divider_dff

* copy on ckh
Xh0   cnt0 ckd  ckhd cnth0 vdd  vss  divider_copy
Xh1   cnt1 ckd  ckhd cnth1 vdd  vss  divider_copy
Xh2   cnt2 ckd  ckhd cnth2 vdd  vss  divider_copy
Xh3   cnt3 ckd  ckhd cnth3 vdd  vss  divider_copy
Xh4   cnt4 ckd  ckhd cnth4 vdd  vss  divider_copy

* wire load
Cw1   mdb0 vss  {cwire*cscale}
Cw2   mdb1 vss  {cwire*cscale}
Cw3   mdb2 vss  {cwire*cscale}
Cw4   mdb3 vss  {cwire*cscale}
Cw5   mdb4 vss  {cwire*cscale}
Cw6   rstb vss  {cwire*cscale}
Cw7   nz   vss  {cwire*cscale}
Cw8   nzb  vss  {cwire*cscale}
Cw9   z1   vss  {cwire*cscale}
Cw10  z2   vss  {cwire*cscale}
Cw11  z3   vss  {cwire*cscale}
Cw12  z4   vss  {cwire*cscale}
Cw13  cnt0 vss  {cwire*cscale}
Cw14  cnt1 vss  {cwire*cscale}
Cw15  cnt2 vss  {cwire*cscale}
Cw16  cnt3 vss  {cwire*cscale}
Cw17  cnt4 vss  {cwire*cscale}
Cw18  qb0  vss  {cwire*cscale}
Cw19  qb1  vss  {cwire*cscale}
Cw20  qb2  vss  {cwire*cscale}
Cw21  qb3  vss  {cwire*cscale}
Cw22  qb4  vss  {cwire*cscale}
Cw23  c2b  vss  {cwire*cscale}
Cw24  c2   vss  {cwire*cscale}
Cw25  c3   vss  {cwire*cscale}
Cw26  c3b  vss  {cwire*cscale}
Cw27  c4b  vss  {cwire*cscale}
Cw28  c4   vss  {cwire*cscale}
Cw29  c5b  vss  {cwire*cscale}
Cw30  wrap vss  {cwire*cscale}
Cw31  k1   vss  {cwire*cscale}
Cw32  k2   vss  {cwire*cscale}
Cw33  k3   vss  {cwire*cscale}
Cw34  k4   vss  {cwire*cscale}
Cw35  k5   vss  {cwire*cscale}
Cw36  inc1 vss  {cwire*cscale}
Cw37  inc2 vss  {cwire*cscale}
Cw38  inc3 vss  {cwire*cscale}
Cw39  inc4 vss  {cwire*cscale}
Cw40  g1   vss  {cwire*cscale}
Cw41  g2   vss  {cwire*cscale}
Cw42  a1   vss  {cwire*cscale}
Cw43  a2   vss  {cwire*cscale}
Cw44  a3   vss  {cwire*cscale}
Cw45  a4   vss  {cwire*cscale}
Cw46  a5   vss  {cwire*cscale}
Cw47  b1   vss  {cwire*cscale}
Cw48  b2   vss  {cwire*cscale}
Cw49  b3   vss  {cwire*cscale}
Cw50  b4   vss  {cwire*cscale}
Cw51  clr  vss  {cwire*cscale}
Cw52  clrb vss  {cwire*cscale}
Cw53  a6   vss  {cwire*cscale}
Cw54  b5   vss  {cwire*cscale}
Cw55  g3   vss  {cwire*cscale}
Cw56  g4   vss  {cwire*cscale}
Cw57  a7   vss  {cwire*cscale}
Cw58  a8   vss  {cwire*cscale}
Cw59  a9   vss  {cwire*cscale}
Cw60  a10  vss  {cwire*cscale}
Cw61  a11  vss  {cwire*cscale}
Cw62  a12  vss  {cwire*cscale}
Cw63  b6   vss  {cwire*cscale}
Cw64  b7   vss  {cwire*cscale}
Cw65  b8   vss  {cwire*cscale}
Cw66  b9   vss  {cwire*cscale}
Cw67  hset vss  {cwire*cscale}
Cw68  ckdiv vss {cwire*cscale}
Cw69  ckdivb vss {cwire*cscale}
Cw70  cnth0 vss {cwire*cscale}
Cw71  cnth1 vss {cwire*cscale}
Cw72  cnth2 vss {cwire*cscale}
Cw73  cnth3 vss {cwire*cscale}
Cw74  cnth4 vss {cwire*cscale}
Cw75  ckb  vss  {cwire*cscale}
Cw76  ckd  vss  {cwire*cscale}
Cw77  ckhb vss  {cwire*cscale}
Cw78  ckhd vss  {cwire*cscale}

.ends divider
