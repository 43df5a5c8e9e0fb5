* ============================================================================
*  cnt.sp : static counter, divide by 7 to 10
* ============================================================================
.subckt cnt ck m1 m0 rstb fb vdd vss
* The ratio pins are read only at the terminal count, so a new M takes effect there.
* rstb = 0 sets t and clears s3, s0 and fb, so the first period after release is exact.

* ---- clock and control buffers ----
N1   cb   ck    vdd  vdd  pmos_lvt  l=21n  nfin=3  asej=2.754e-15  adej=2.754e-15  psej=1.49e-07  pdej=1.49e-07  $ clock complement: drives 6 flops' cb gates
N2   cb   ck    vss  vss  nmos_lvt  l=21n  nfin=3  asej=2.754e-15  adej=2.754e-15  psej=1.49e-07  pdej=1.49e-07  $ clock complement: drives 6 flops' cb gates
N3   ci   cb    vdd  vdd  pmos_lvt  l=21n  nfin=3  asej=2.754e-15  adej=2.754e-15  psej=1.49e-07  pdej=1.49e-07  $ clock true: drives 6 flops' ci gates
N4   ci   cb    vss  vss  nmos_lvt  l=21n  nfin=3  asej=2.754e-15  adej=2.754e-15  psej=1.49e-07  pdej=1.49e-07  $ clock true: drives 6 flops' ci gates
N5   rst  rstb  vdd  vdd  pmos_lvt  l=21n  nfin=1  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ reset, active high, for the set/reset gates
N6   rst  rstb  vss  vss  nmos_lvt  l=21n  nfin=1  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ reset, active high, for the set/reset gates
N7   m1b  m1    vdd  vdd  pmos_lvt  l=21n  nfin=1  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ ratio pin buffer
N8   m1b  m1    vss  vss  nmos_lvt  l=21n  nfin=1  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ ratio pin buffer
N9   m1i  m1b   vdd  vdd  pmos_lvt  l=21n  nfin=1  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ ratio pin buffer
N10  m1i  m1b   vss  vss  nmos_lvt  l=21n  nfin=1  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ ratio pin buffer
N11  m0b  m0    vdd  vdd  pmos_lvt  l=21n  nfin=1  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ ratio pin buffer
N12  m0b  m0    vss  vss  nmos_lvt  l=21n  nfin=1  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ ratio pin buffer
N13  m0i  m0b   vdd  vdd  pmos_lvt  l=21n  nfin=1  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ ratio pin buffer
N14  m0i  m0b   vss  vss  nmos_lvt  l=21n  nfin=1  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ ratio pin buffer

* ---- next state, s' = t ? M-1 : s-1 ----
N15  n0      t      vdd     vdd  pmos_lvt  l=21n  nfin=1  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ load term of bit 0: parallel pull-up
N16  n0      m0i    vdd     vdd  pmos_lvt  l=21n  nfin=1  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ load term of bit 0: parallel pull-up
N17  n0      t      n0_x    vss  nmos_lvt  l=21n  nfin=2  asej=9.18e-16   adej=1.836e-15  psej=3.4e-08   pdej=1.22e-07  $ load term of bit 0: 2-stack, doubled
N18  n0_x    m0i    vss     vss  nmos_lvt  l=21n  nfin=2  asej=1.836e-15  adej=9.18e-16   psej=1.22e-07  pdej=3.4e-08   $ load term of bit 0: 2-stack, doubled
N19  p0      tb     vdd     vdd  pmos_lvt  l=21n  nfin=1  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ count term of bit 0: ~s0: parallel pull-up
N20  p0      s0b    vdd     vdd  pmos_lvt  l=21n  nfin=1  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ count term of bit 0: ~s0: parallel pull-up
N21  p0      tb     p0_x    vss  nmos_lvt  l=21n  nfin=2  asej=9.18e-16   adej=1.836e-15  psej=3.4e-08   pdej=1.22e-07  $ count term of bit 0: ~s0: 2-stack, doubled
N22  p0_x    s0b    vss     vss  nmos_lvt  l=21n  nfin=2  asej=1.836e-15  adej=9.18e-16   psej=1.22e-07  pdej=3.4e-08   $ count term of bit 0: ~s0: 2-stack, doubled
N23  d0      n0     vdd     vdd  pmos_lvt  l=21n  nfin=1  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ bit 0 select: parallel pull-up
N24  d0      p0     vdd     vdd  pmos_lvt  l=21n  nfin=1  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ bit 0 select: parallel pull-up
N25  d0      n0     d0_x    vss  nmos_lvt  l=21n  nfin=2  asej=9.18e-16   adej=1.836e-15  psej=3.4e-08   pdej=1.22e-07  $ bit 0 select: 2-stack, doubled
N26  d0_x    p0     vss     vss  nmos_lvt  l=21n  nfin=2  asej=1.836e-15  adej=9.18e-16   psej=1.22e-07  pdej=3.4e-08   $ bit 0 select: 2-stack, doubled
N27  x1_p    s1     vdd     vdd  pmos_lvt  l=21n  nfin=2  asej=1.836e-15  adej=1.836e-15  psej=1.22e-07  pdej=1.22e-07  $ x1 = xnor(s1, s0): bit 1 of s-1: 2-stack pull-up, doubled
N28  x1_p    s0b    vdd     vdd  pmos_lvt  l=21n  nfin=2  asej=1.836e-15  adej=1.836e-15  psej=1.22e-07  pdej=1.22e-07  $ x1 = xnor(s1, s0): bit 1 of s-1: 2-stack pull-up, doubled
N29  x1      s1b    x1_p    vdd  pmos_lvt  l=21n  nfin=2  asej=1.836e-15  adej=1.836e-15  psej=1.22e-07  pdej=1.22e-07  $ x1 = xnor(s1, s0): bit 1 of s-1: 2-stack pull-up, doubled
N30  x1      s0     x1_p    vdd  pmos_lvt  l=21n  nfin=2  asej=1.836e-15  adej=1.836e-15  psej=1.22e-07  pdej=1.22e-07  $ x1 = xnor(s1, s0): bit 1 of s-1: 2-stack pull-up, doubled
N31  x1      s1     x1_a    vss  nmos_lvt  l=21n  nfin=2  asej=9.18e-16   adej=1.836e-15  psej=3.4e-08   pdej=1.22e-07  $ x1 = xnor(s1, s0): bit 1 of s-1: 2-stack pull-down, doubled
N32  x1_a    s0b    vss     vss  nmos_lvt  l=21n  nfin=2  asej=1.836e-15  adej=9.18e-16   psej=1.22e-07  pdej=3.4e-08   $ x1 = xnor(s1, s0): bit 1 of s-1: 2-stack pull-down, doubled
N33  x1      s1b    x1_c    vss  nmos_lvt  l=21n  nfin=2  asej=9.18e-16   adej=1.836e-15  psej=3.4e-08   pdej=1.22e-07  $ x1 = xnor(s1, s0): bit 1 of s-1: 2-stack pull-down, doubled
N34  x1_c    s0     vss     vss  nmos_lvt  l=21n  nfin=2  asej=1.836e-15  adej=9.18e-16   psej=1.22e-07  pdej=3.4e-08   $ x1 = xnor(s1, s0): bit 1 of s-1: 2-stack pull-down, doubled
N35  n1      t      vdd     vdd  pmos_lvt  l=21n  nfin=1  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ load term of bits 1 and 2: parallel pull-up
N36  n1      m1b    vdd     vdd  pmos_lvt  l=21n  nfin=1  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ load term of bits 1 and 2: parallel pull-up
N37  n1      t      n1_x    vss  nmos_lvt  l=21n  nfin=2  asej=9.18e-16   adej=1.836e-15  psej=3.4e-08   pdej=1.22e-07  $ load term of bits 1 and 2: 2-stack, doubled
N38  n1_x    m1b    vss     vss  nmos_lvt  l=21n  nfin=2  asej=1.836e-15  adej=9.18e-16   psej=1.22e-07  pdej=3.4e-08   $ load term of bits 1 and 2: 2-stack, doubled
N39  p1      tb     vdd     vdd  pmos_lvt  l=21n  nfin=1  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ count term of bit 1: parallel pull-up
N40  p1      x1     vdd     vdd  pmos_lvt  l=21n  nfin=1  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ count term of bit 1: parallel pull-up
N41  p1      tb     p1_x    vss  nmos_lvt  l=21n  nfin=2  asej=9.18e-16   adej=1.836e-15  psej=3.4e-08   pdej=1.22e-07  $ count term of bit 1: 2-stack, doubled
N42  p1_x    x1     vss     vss  nmos_lvt  l=21n  nfin=2  asej=1.836e-15  adej=9.18e-16   psej=1.22e-07  pdej=3.4e-08   $ count term of bit 1: 2-stack, doubled
N43  d1      n1     vdd     vdd  pmos_lvt  l=21n  nfin=1  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ bit 1 select: parallel pull-up
N44  d1      p1     vdd     vdd  pmos_lvt  l=21n  nfin=1  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ bit 1 select: parallel pull-up
N45  d1      n1     d1_x    vss  nmos_lvt  l=21n  nfin=2  asej=9.18e-16   adej=1.836e-15  psej=3.4e-08   pdej=1.22e-07  $ bit 1 select: 2-stack, doubled
N46  d1_x    p1     vss     vss  nmos_lvt  l=21n  nfin=2  asej=1.836e-15  adej=9.18e-16   psej=1.22e-07  pdej=3.4e-08   $ bit 1 select: 2-stack, doubled
N47  z10_x   s1     vdd     vdd  pmos_lvt  l=21n  nfin=2  asej=1.836e-15  adej=9.18e-16   psej=1.22e-07  pdej=3.4e-08   $ z10: borrow into bit 2: 2-stack, doubled
N48  z10     s0     z10_x   vdd  pmos_lvt  l=21n  nfin=2  asej=9.18e-16   adej=1.836e-15  psej=3.4e-08   pdej=1.22e-07  $ z10: borrow into bit 2: 2-stack, doubled
N49  z10     s1     vss     vss  nmos_lvt  l=21n  nfin=1  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ z10: borrow into bit 2: parallel pull-down
N50  z10     s0     vss     vss  nmos_lvt  l=21n  nfin=1  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ z10: borrow into bit 2: parallel pull-down
N51  z10b    z10    vdd     vdd  pmos_lvt  l=21n  nfin=1  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ complement of z10
N52  z10b    z10    vss     vss  nmos_lvt  l=21n  nfin=1  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ complement of z10
N53  x2_p    s2     vdd     vdd  pmos_lvt  l=21n  nfin=2  asej=1.836e-15  adej=1.836e-15  psej=1.22e-07  pdej=1.22e-07  $ x2 = s2 xor z10: bit 2 of s-1: 2-stack pull-up, doubled
N54  x2_p    z10    vdd     vdd  pmos_lvt  l=21n  nfin=2  asej=1.836e-15  adej=1.836e-15  psej=1.22e-07  pdej=1.22e-07  $ x2 = s2 xor z10: bit 2 of s-1: 2-stack pull-up, doubled
N55  x2      s2b    x2_p    vdd  pmos_lvt  l=21n  nfin=2  asej=1.836e-15  adej=1.836e-15  psej=1.22e-07  pdej=1.22e-07  $ x2 = s2 xor z10: bit 2 of s-1: 2-stack pull-up, doubled
N56  x2      z10b   x2_p    vdd  pmos_lvt  l=21n  nfin=2  asej=1.836e-15  adej=1.836e-15  psej=1.22e-07  pdej=1.22e-07  $ x2 = s2 xor z10: bit 2 of s-1: 2-stack pull-up, doubled
N57  x2      s2     x2_a    vss  nmos_lvt  l=21n  nfin=2  asej=9.18e-16   adej=1.836e-15  psej=3.4e-08   pdej=1.22e-07  $ x2 = s2 xor z10: bit 2 of s-1: 2-stack pull-down, doubled
N58  x2_a    z10    vss     vss  nmos_lvt  l=21n  nfin=2  asej=1.836e-15  adej=9.18e-16   psej=1.22e-07  pdej=3.4e-08   $ x2 = s2 xor z10: bit 2 of s-1: 2-stack pull-down, doubled
N59  x2      s2b    x2_c    vss  nmos_lvt  l=21n  nfin=2  asej=9.18e-16   adej=1.836e-15  psej=3.4e-08   pdej=1.22e-07  $ x2 = s2 xor z10: bit 2 of s-1: 2-stack pull-down, doubled
N60  x2_c    z10b   vss     vss  nmos_lvt  l=21n  nfin=2  asej=1.836e-15  adej=9.18e-16   psej=1.22e-07  pdej=3.4e-08   $ x2 = s2 xor z10: bit 2 of s-1: 2-stack pull-down, doubled
N61  p2      tb     vdd     vdd  pmos_lvt  l=21n  nfin=1  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ count term of bit 2: parallel pull-up
N62  p2      x2     vdd     vdd  pmos_lvt  l=21n  nfin=1  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ count term of bit 2: parallel pull-up
N63  p2      tb     p2_x    vss  nmos_lvt  l=21n  nfin=2  asej=9.18e-16   adej=1.836e-15  psej=3.4e-08   pdej=1.22e-07  $ count term of bit 2: 2-stack, doubled
N64  p2_x    x2     vss     vss  nmos_lvt  l=21n  nfin=2  asej=1.836e-15  adej=9.18e-16   psej=1.22e-07  pdej=3.4e-08   $ count term of bit 2: 2-stack, doubled
N65  d2      n1     vdd     vdd  pmos_lvt  l=21n  nfin=1  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ bit 2 select: parallel pull-up
N66  d2      p2     vdd     vdd  pmos_lvt  l=21n  nfin=1  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ bit 2 select: parallel pull-up
N67  d2      n1     d2_x    vss  nmos_lvt  l=21n  nfin=2  asej=9.18e-16   adej=1.836e-15  psej=3.4e-08   pdej=1.22e-07  $ bit 2 select: 2-stack, doubled
N68  d2_x    p2     vss     vss  nmos_lvt  l=21n  nfin=2  asej=1.836e-15  adej=9.18e-16   psej=1.22e-07  pdej=3.4e-08   $ bit 2 select: 2-stack, doubled
N69  z210_x  s2     vdd     vdd  pmos_lvt  l=21n  nfin=3  asej=2.754e-15  adej=1.377e-15  psej=1.49e-07  pdej=3.4e-08   $ z210: borrow into bit 3: 3-stack, tripled
N70  z210_z  s1     z210_x  vdd  pmos_lvt  l=21n  nfin=3  asej=1.377e-15  adej=1.377e-15  psej=3.4e-08   pdej=3.4e-08   $ z210: borrow into bit 3: 3-stack, tripled
N71  z210    s0     z210_z  vdd  pmos_lvt  l=21n  nfin=3  asej=1.377e-15  adej=2.754e-15  psej=3.4e-08   pdej=1.49e-07  $ z210: borrow into bit 3: 3-stack, tripled
N72  z210    s2     vss     vss  nmos_lvt  l=21n  nfin=1  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ z210: borrow into bit 3: parallel pull-down
N73  z210    s1     vss     vss  nmos_lvt  l=21n  nfin=1  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ z210: borrow into bit 3: parallel pull-down
N74  z210    s0     vss     vss  nmos_lvt  l=21n  nfin=1  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ z210: borrow into bit 3: parallel pull-down
N75  z210b   z210   vdd     vdd  pmos_lvt  l=21n  nfin=1  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ complement of z210
N76  z210b   z210   vss     vss  nmos_lvt  l=21n  nfin=1  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ complement of z210
N77  x3_p    s3     vdd     vdd  pmos_lvt  l=21n  nfin=2  asej=1.836e-15  adej=1.836e-15  psej=1.22e-07  pdej=1.22e-07  $ x3 = s3 xor z210: bit 3 of s-1: 2-stack pull-up, doubled
N78  x3_p    z210   vdd     vdd  pmos_lvt  l=21n  nfin=2  asej=1.836e-15  adej=1.836e-15  psej=1.22e-07  pdej=1.22e-07  $ x3 = s3 xor z210: bit 3 of s-1: 2-stack pull-up, doubled
N79  x3      s3b    x3_p    vdd  pmos_lvt  l=21n  nfin=2  asej=1.836e-15  adej=1.836e-15  psej=1.22e-07  pdej=1.22e-07  $ x3 = s3 xor z210: bit 3 of s-1: 2-stack pull-up, doubled
N80  x3      z210b  x3_p    vdd  pmos_lvt  l=21n  nfin=2  asej=1.836e-15  adej=1.836e-15  psej=1.22e-07  pdej=1.22e-07  $ x3 = s3 xor z210: bit 3 of s-1: 2-stack pull-up, doubled
N81  x3      s3     x3_a    vss  nmos_lvt  l=21n  nfin=2  asej=9.18e-16   adej=1.836e-15  psej=3.4e-08   pdej=1.22e-07  $ x3 = s3 xor z210: bit 3 of s-1: 2-stack pull-down, doubled
N82  x3_a    z210   vss     vss  nmos_lvt  l=21n  nfin=2  asej=1.836e-15  adej=9.18e-16   psej=1.22e-07  pdej=3.4e-08   $ x3 = s3 xor z210: bit 3 of s-1: 2-stack pull-down, doubled
N83  x3      s3b    x3_c    vss  nmos_lvt  l=21n  nfin=2  asej=9.18e-16   adej=1.836e-15  psej=3.4e-08   pdej=1.22e-07  $ x3 = s3 xor z210: bit 3 of s-1: 2-stack pull-down, doubled
N84  x3_c    z210b  vss     vss  nmos_lvt  l=21n  nfin=2  asej=1.836e-15  adej=9.18e-16   psej=1.22e-07  pdej=3.4e-08   $ x3 = s3 xor z210: bit 3 of s-1: 2-stack pull-down, doubled
N85  n3      t      vdd     vdd  pmos_lvt  l=21n  nfin=1  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ load term of bit 3: parallel pull-up
N86  n3      m1i    vdd     vdd  pmos_lvt  l=21n  nfin=1  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ load term of bit 3: parallel pull-up
N87  n3      t      n3_x    vss  nmos_lvt  l=21n  nfin=2  asej=9.18e-16   adej=1.836e-15  psej=3.4e-08   pdej=1.22e-07  $ load term of bit 3: 2-stack, doubled
N88  n3_x    m1i    vss     vss  nmos_lvt  l=21n  nfin=2  asej=1.836e-15  adej=9.18e-16   psej=1.22e-07  pdej=3.4e-08   $ load term of bit 3: 2-stack, doubled
N89  p3      tb     vdd     vdd  pmos_lvt  l=21n  nfin=1  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ count term of bit 3: parallel pull-up
N90  p3      x3     vdd     vdd  pmos_lvt  l=21n  nfin=1  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ count term of bit 3: parallel pull-up
N91  p3      tb     p3_x    vss  nmos_lvt  l=21n  nfin=2  asej=9.18e-16   adej=1.836e-15  psej=3.4e-08   pdej=1.22e-07  $ count term of bit 3: 2-stack, doubled
N92  p3_x    x3     vss     vss  nmos_lvt  l=21n  nfin=2  asej=1.836e-15  adej=9.18e-16   psej=1.22e-07  pdej=3.4e-08   $ count term of bit 3: 2-stack, doubled
N93  d3      n3     vdd     vdd  pmos_lvt  l=21n  nfin=1  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ bit 3 select: parallel pull-up
N94  d3      p3     vdd     vdd  pmos_lvt  l=21n  nfin=1  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ bit 3 select: parallel pull-up
N95  d3      n3     d3_x    vss  nmos_lvt  l=21n  nfin=2  asej=9.18e-16   adej=1.836e-15  psej=3.4e-08   pdej=1.22e-07  $ bit 3 select: 2-stack, doubled
N96  d3_x    p3     vss     vss  nmos_lvt  l=21n  nfin=2  asej=1.836e-15  adej=9.18e-16   psej=1.22e-07  pdej=3.4e-08   $ bit 3 select: 2-stack, doubled

* ---- terminal count, t' = (s == 1) | (s >= 10) ----
* An unused state s >= 10 (power-up only) loads within two cycles.
N97   z321_x  s3    vdd     vdd  pmos_lvt  l=21n  nfin=3  asej=2.754e-15  adej=1.377e-15  psej=1.49e-07  pdej=3.4e-08   $ upper bits all zero: 3-stack, tripled
N98   z321_z  s2    z321_x  vdd  pmos_lvt  l=21n  nfin=3  asej=1.377e-15  adej=1.377e-15  psej=3.4e-08   pdej=3.4e-08   $ upper bits all zero: 3-stack, tripled
N99   z321    s1    z321_z  vdd  pmos_lvt  l=21n  nfin=3  asej=1.377e-15  adej=2.754e-15  psej=3.4e-08   pdej=1.49e-07  $ upper bits all zero: 3-stack, tripled
N100  z321    s3    vss     vss  nmos_lvt  l=21n  nfin=1  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ upper bits all zero: parallel pull-down
N101  z321    s2    vss     vss  nmos_lvt  l=21n  nfin=1  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ upper bits all zero: parallel pull-down
N102  z321    s1    vss     vss  nmos_lvt  l=21n  nfin=1  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ upper bits all zero: parallel pull-down
N103  yt      z321  vdd     vdd  pmos_lvt  l=21n  nfin=1  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ s == 1, inverted: parallel pull-up
N104  yt      s0    vdd     vdd  pmos_lvt  l=21n  nfin=1  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ s == 1, inverted: parallel pull-up
N105  yt      z321  yt_x    vss  nmos_lvt  l=21n  nfin=2  asej=9.18e-16   adej=1.836e-15  psej=3.4e-08   pdej=1.22e-07  $ s == 1, inverted: 2-stack, doubled
N106  yt_x    s0    vss     vss  nmos_lvt  l=21n  nfin=2  asej=1.836e-15  adej=9.18e-16   psej=1.22e-07  pdej=3.4e-08   $ s == 1, inverted: 2-stack, doubled
N107  h_p     s2    vdd     vdd  pmos_lvt  l=21n  nfin=2  asej=1.836e-15  adej=9.18e-16   psej=1.22e-07  pdej=3.4e-08   $ h = ~(s3&(s2|s1)): s >= 10, inverted: 2-stack pull-up, doubled
N108  h       s1    h_p     vdd  pmos_lvt  l=21n  nfin=2  asej=9.18e-16   adej=1.836e-15  psej=3.4e-08   pdej=1.22e-07  $ h = ~(s3&(s2|s1)): s >= 10, inverted: 2-stack pull-up, doubled
N109  h       s3    vdd     vdd  pmos_lvt  l=21n  nfin=1  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ h = ~(s3&(s2|s1)): s >= 10, inverted: single pull-up
N110  h       s2    h_n     vss  nmos_lvt  l=21n  nfin=2  asej=1.836e-15  adej=1.836e-15  psej=1.22e-07  pdej=1.22e-07  $ h = ~(s3&(s2|s1)): s >= 10, inverted: 2-stack pull-down, doubled
N111  h       s1    h_n     vss  nmos_lvt  l=21n  nfin=2  asej=1.836e-15  adej=1.836e-15  psej=1.22e-07  pdej=1.22e-07  $ h = ~(s3&(s2|s1)): s >= 10, inverted: 2-stack pull-down, doubled
N112  h_n     s3    vss     vss  nmos_lvt  l=21n  nfin=2  asej=1.836e-15  adej=1.836e-15  psej=1.22e-07  pdej=1.22e-07  $ h = ~(s3&(s2|s1)): s >= 10, inverted: 2-stack pull-down, doubled
N113  dt      yt    vdd     vdd  pmos_lvt  l=21n  nfin=1  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ t next: parallel pull-up
N114  dt      h     vdd     vdd  pmos_lvt  l=21n  nfin=1  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ t next: parallel pull-up
N115  dt      yt    dt_x    vss  nmos_lvt  l=21n  nfin=2  asej=9.18e-16   adej=1.836e-15  psej=3.4e-08   pdej=1.22e-07  $ t next: 2-stack, doubled
N116  dt_x    h     vss     vss  nmos_lvt  l=21n  nfin=2  asej=1.836e-15  adej=9.18e-16   psej=1.22e-07  pdej=3.4e-08   $ t next: 2-stack, doubled

* ---- fb next, s' >= 4 ----
N117  g_p   s1   vdd   vdd  pmos_lvt  l=21n  nfin=2  asej=1.836e-15  adej=9.18e-16   psej=1.22e-07  pdej=3.4e-08   $ g = ~(s2&(s1|s0)): 2-stack pull-up, doubled
N118  g     s0   g_p   vdd  pmos_lvt  l=21n  nfin=2  asej=9.18e-16   adej=1.836e-15  psej=3.4e-08   pdej=1.22e-07  $ g = ~(s2&(s1|s0)): 2-stack pull-up, doubled
N119  g     s2   vdd   vdd  pmos_lvt  l=21n  nfin=1  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ g = ~(s2&(s1|s0)): single pull-up
N120  g     s1   g_n   vss  nmos_lvt  l=21n  nfin=2  asej=1.836e-15  adej=1.836e-15  psej=1.22e-07  pdej=1.22e-07  $ g = ~(s2&(s1|s0)): 2-stack pull-down, doubled
N121  g     s0   g_n   vss  nmos_lvt  l=21n  nfin=2  asej=1.836e-15  adej=1.836e-15  psej=1.22e-07  pdej=1.22e-07  $ g = ~(s2&(s1|s0)): 2-stack pull-down, doubled
N122  g_n   s2   vss   vss  nmos_lvt  l=21n  nfin=2  asej=1.836e-15  adej=1.836e-15  psej=1.22e-07  pdej=1.22e-07  $ g = ~(s2&(s1|s0)): 2-stack pull-down, doubled
N123  df    tb   vdd   vdd  pmos_lvt  l=21n  nfin=1  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ df = t | s3 | ~g: parallel pull-up
N124  df    s3b  vdd   vdd  pmos_lvt  l=21n  nfin=1  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ df = t | s3 | ~g: parallel pull-up
N125  df    g    vdd   vdd  pmos_lvt  l=21n  nfin=1  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ df = t | s3 | ~g: parallel pull-up
N126  df    tb   df_x  vss  nmos_lvt  l=21n  nfin=2  asej=9.18e-16   adej=1.836e-15  psej=3.4e-08   pdej=1.22e-07  $ df = t | s3 | ~g: 3-stack, doubled
N127  df_x  s3b  df_z  vss  nmos_lvt  l=21n  nfin=2  asej=9.18e-16   adej=9.18e-16   psej=3.4e-08   pdej=3.4e-08   $ df = t | s3 | ~g: 3-stack, doubled
N128  df_z  g    vss   vss  nmos_lvt  l=21n  nfin=2  asej=1.836e-15  adej=9.18e-16   psej=1.22e-07  pdej=3.4e-08   $ df = t | s3 | ~g: 3-stack, doubled
* flop fs0: D=d0 Q=s0 QB=s0b, async reset (rstb=0 -> Q=0)
N129  fs0_m     cb      d0        vss  nmos_lvt  l=21n  nfin=1  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ master input gate, open while ck low
N130  fs0_m     ci      d0        vdd  pmos_lvt  l=21n  nfin=1  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ master input gate, open while ck low
N131  fs0_mb    fs0_m   vdd       vdd  pmos_lvt  l=21n  nfin=1  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ master inverter with reset: parallel pull-up
N132  fs0_mb    rstb    vdd       vdd  pmos_lvt  l=21n  nfin=1  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ master inverter with reset: parallel pull-up
N133  fs0_mb    fs0_m   fs0_mb_x  vss  nmos_lvt  l=21n  nfin=1  asej=4.59e-16   adej=9.18e-16   psej=3.4e-08   pdej=9.5e-08   $ master inverter with reset: 2-stack, minimum (off the counting path)
N134  fs0_mb_x  rstb    vss       vss  nmos_lvt  l=21n  nfin=1  asej=9.18e-16   adej=4.59e-16   psej=9.5e-08   pdej=3.4e-08   $ master inverter with reset: 2-stack, minimum (off the counting path)
N135  fs0_m_kp  fs0_mb  vdd       vdd  pmos_lvt  l=21n  nfin=1  asej=9.18e-16   adej=4.59e-16   psej=9.5e-08   pdej=3.4e-08   $ master keeper, minimum: weaker than the input gate
N136  fs0_m     cb      fs0_m_kp  vdd  pmos_lvt  l=21n  nfin=1  asej=4.59e-16   adej=9.18e-16   psej=3.4e-08   pdej=9.5e-08   $ master keeper clocked, on while ck high
N137  fs0_m     ci      fs0_m_kn  vss  nmos_lvt  l=21n  nfin=1  asej=4.59e-16   adej=9.18e-16   psej=3.4e-08   pdej=9.5e-08   $ master keeper clocked, on while ck high
N138  fs0_m_kn  fs0_mb  vss       vss  nmos_lvt  l=21n  nfin=1  asej=9.18e-16   adej=4.59e-16   psej=9.5e-08   pdej=3.4e-08   $ master keeper, minimum
N139  fs0_s     ci      fs0_mb    vss  nmos_lvt  l=21n  nfin=1  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ slave input gate, open while ck high
N140  fs0_s     cb      fs0_mb    vdd  pmos_lvt  l=21n  nfin=1  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ slave input gate, open while ck high
N141  s0_x      fs0_s   vdd       vdd  pmos_lvt  l=21n  nfin=2  asej=1.836e-15  adej=9.18e-16   psej=1.22e-07  pdej=3.4e-08   $ slave inverter with reset: 2-stack, doubled
N142  s0        rst     s0_x      vdd  pmos_lvt  l=21n  nfin=2  asej=9.18e-16   adej=1.836e-15  psej=3.4e-08   pdej=1.22e-07  $ slave inverter with reset: 2-stack, doubled
N143  s0        fs0_s   vss       vss  nmos_lvt  l=21n  nfin=1  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ slave inverter with reset: parallel pull-down
N144  s0        rst     vss       vss  nmos_lvt  l=21n  nfin=1  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ slave inverter with reset: parallel pull-down
N145  fs0_s_kp  s0      vdd       vdd  pmos_lvt  l=21n  nfin=1  asej=9.18e-16   adej=4.59e-16   psej=9.5e-08   pdej=3.4e-08   $ slave keeper, minimum
N146  fs0_s     ci      fs0_s_kp  vdd  pmos_lvt  l=21n  nfin=1  asej=4.59e-16   adej=9.18e-16   psej=3.4e-08   pdej=9.5e-08   $ slave keeper clocked, on while ck low
N147  fs0_s     cb      fs0_s_kn  vss  nmos_lvt  l=21n  nfin=1  asej=4.59e-16   adej=9.18e-16   psej=3.4e-08   pdej=9.5e-08   $ slave keeper clocked, on while ck low
N148  fs0_s_kn  s0      vss       vss  nmos_lvt  l=21n  nfin=1  asej=9.18e-16   adej=4.59e-16   psej=9.5e-08   pdej=3.4e-08   $ slave keeper, minimum
N149  s0b       s0      vdd       vdd  pmos_lvt  l=21n  nfin=1  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ complement output
N150  s0b       s0      vss       vss  nmos_lvt  l=21n  nfin=1  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ complement output
* flop fs1: D=d1 Q=s1 QB=s1b
N151  fs1_m     cb      d1        vss  nmos_lvt  l=21n  nfin=1  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ master input gate, open while ck low
N152  fs1_m     ci      d1        vdd  pmos_lvt  l=21n  nfin=1  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ master input gate, open while ck low
N153  fs1_mb    fs1_m   vdd       vdd  pmos_lvt  l=21n  nfin=1  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ master inverter
N154  fs1_mb    fs1_m   vss       vss  nmos_lvt  l=21n  nfin=1  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ master inverter
N155  fs1_m_kp  fs1_mb  vdd       vdd  pmos_lvt  l=21n  nfin=1  asej=9.18e-16   adej=4.59e-16   psej=9.5e-08   pdej=3.4e-08   $ master keeper, minimum: weaker than the input gate
N156  fs1_m     cb      fs1_m_kp  vdd  pmos_lvt  l=21n  nfin=1  asej=4.59e-16   adej=9.18e-16   psej=3.4e-08   pdej=9.5e-08   $ master keeper clocked, on while ck high
N157  fs1_m     ci      fs1_m_kn  vss  nmos_lvt  l=21n  nfin=1  asej=4.59e-16   adej=9.18e-16   psej=3.4e-08   pdej=9.5e-08   $ master keeper clocked, on while ck high
N158  fs1_m_kn  fs1_mb  vss       vss  nmos_lvt  l=21n  nfin=1  asej=9.18e-16   adej=4.59e-16   psej=9.5e-08   pdej=3.4e-08   $ master keeper, minimum
N159  fs1_s     ci      fs1_mb    vss  nmos_lvt  l=21n  nfin=1  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ slave input gate, open while ck high
N160  fs1_s     cb      fs1_mb    vdd  pmos_lvt  l=21n  nfin=1  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ slave input gate, open while ck high
N161  s1        fs1_s   vdd       vdd  pmos_lvt  l=21n  nfin=2  asej=1.836e-15  adej=1.836e-15  psej=1.22e-07  pdej=1.22e-07  $ slave output inverter, drives the next-state logic
N162  s1        fs1_s   vss       vss  nmos_lvt  l=21n  nfin=2  asej=1.836e-15  adej=1.836e-15  psej=1.22e-07  pdej=1.22e-07  $ slave output inverter, drives the next-state logic
N163  fs1_s_kp  s1      vdd       vdd  pmos_lvt  l=21n  nfin=1  asej=9.18e-16   adej=4.59e-16   psej=9.5e-08   pdej=3.4e-08   $ slave keeper, minimum
N164  fs1_s     ci      fs1_s_kp  vdd  pmos_lvt  l=21n  nfin=1  asej=4.59e-16   adej=9.18e-16   psej=3.4e-08   pdej=9.5e-08   $ slave keeper clocked, on while ck low
N165  fs1_s     cb      fs1_s_kn  vss  nmos_lvt  l=21n  nfin=1  asej=4.59e-16   adej=9.18e-16   psej=3.4e-08   pdej=9.5e-08   $ slave keeper clocked, on while ck low
N166  fs1_s_kn  s1      vss       vss  nmos_lvt  l=21n  nfin=1  asej=9.18e-16   adej=4.59e-16   psej=9.5e-08   pdej=3.4e-08   $ slave keeper, minimum
N167  s1b       s1      vdd       vdd  pmos_lvt  l=21n  nfin=1  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ complement output
N168  s1b       s1      vss       vss  nmos_lvt  l=21n  nfin=1  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ complement output
* flop fs2: D=d2 Q=s2 QB=s2b
N169  fs2_m     cb      d2        vss  nmos_lvt  l=21n  nfin=1  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ master input gate, open while ck low
N170  fs2_m     ci      d2        vdd  pmos_lvt  l=21n  nfin=1  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ master input gate, open while ck low
N171  fs2_mb    fs2_m   vdd       vdd  pmos_lvt  l=21n  nfin=1  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ master inverter
N172  fs2_mb    fs2_m   vss       vss  nmos_lvt  l=21n  nfin=1  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ master inverter
N173  fs2_m_kp  fs2_mb  vdd       vdd  pmos_lvt  l=21n  nfin=1  asej=9.18e-16   adej=4.59e-16   psej=9.5e-08   pdej=3.4e-08   $ master keeper, minimum: weaker than the input gate
N174  fs2_m     cb      fs2_m_kp  vdd  pmos_lvt  l=21n  nfin=1  asej=4.59e-16   adej=9.18e-16   psej=3.4e-08   pdej=9.5e-08   $ master keeper clocked, on while ck high
N175  fs2_m     ci      fs2_m_kn  vss  nmos_lvt  l=21n  nfin=1  asej=4.59e-16   adej=9.18e-16   psej=3.4e-08   pdej=9.5e-08   $ master keeper clocked, on while ck high
N176  fs2_m_kn  fs2_mb  vss       vss  nmos_lvt  l=21n  nfin=1  asej=9.18e-16   adej=4.59e-16   psej=9.5e-08   pdej=3.4e-08   $ master keeper, minimum
N177  fs2_s     ci      fs2_mb    vss  nmos_lvt  l=21n  nfin=1  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ slave input gate, open while ck high
N178  fs2_s     cb      fs2_mb    vdd  pmos_lvt  l=21n  nfin=1  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ slave input gate, open while ck high
N179  s2        fs2_s   vdd       vdd  pmos_lvt  l=21n  nfin=2  asej=1.836e-15  adej=1.836e-15  psej=1.22e-07  pdej=1.22e-07  $ slave output inverter, drives the next-state logic
N180  s2        fs2_s   vss       vss  nmos_lvt  l=21n  nfin=2  asej=1.836e-15  adej=1.836e-15  psej=1.22e-07  pdej=1.22e-07  $ slave output inverter, drives the next-state logic
N181  fs2_s_kp  s2      vdd       vdd  pmos_lvt  l=21n  nfin=1  asej=9.18e-16   adej=4.59e-16   psej=9.5e-08   pdej=3.4e-08   $ slave keeper, minimum
N182  fs2_s     ci      fs2_s_kp  vdd  pmos_lvt  l=21n  nfin=1  asej=4.59e-16   adej=9.18e-16   psej=3.4e-08   pdej=9.5e-08   $ slave keeper clocked, on while ck low
N183  fs2_s     cb      fs2_s_kn  vss  nmos_lvt  l=21n  nfin=1  asej=4.59e-16   adej=9.18e-16   psej=3.4e-08   pdej=9.5e-08   $ slave keeper clocked, on while ck low
N184  fs2_s_kn  s2      vss       vss  nmos_lvt  l=21n  nfin=1  asej=9.18e-16   adej=4.59e-16   psej=9.5e-08   pdej=3.4e-08   $ slave keeper, minimum
N185  s2b       s2      vdd       vdd  pmos_lvt  l=21n  nfin=1  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ complement output
N186  s2b       s2      vss       vss  nmos_lvt  l=21n  nfin=1  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ complement output
* flop fs3: D=d3 Q=s3 QB=s3b, async reset (rstb=0 -> Q=0)
N187  fs3_m     cb      d3        vss  nmos_lvt  l=21n  nfin=1  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ master input gate, open while ck low
N188  fs3_m     ci      d3        vdd  pmos_lvt  l=21n  nfin=1  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ master input gate, open while ck low
N189  fs3_mb    fs3_m   vdd       vdd  pmos_lvt  l=21n  nfin=1  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ master inverter with reset: parallel pull-up
N190  fs3_mb    rstb    vdd       vdd  pmos_lvt  l=21n  nfin=1  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ master inverter with reset: parallel pull-up
N191  fs3_mb    fs3_m   fs3_mb_x  vss  nmos_lvt  l=21n  nfin=1  asej=4.59e-16   adej=9.18e-16   psej=3.4e-08   pdej=9.5e-08   $ master inverter with reset: 2-stack, minimum (off the counting path)
N192  fs3_mb_x  rstb    vss       vss  nmos_lvt  l=21n  nfin=1  asej=9.18e-16   adej=4.59e-16   psej=9.5e-08   pdej=3.4e-08   $ master inverter with reset: 2-stack, minimum (off the counting path)
N193  fs3_m_kp  fs3_mb  vdd       vdd  pmos_lvt  l=21n  nfin=1  asej=9.18e-16   adej=4.59e-16   psej=9.5e-08   pdej=3.4e-08   $ master keeper, minimum: weaker than the input gate
N194  fs3_m     cb      fs3_m_kp  vdd  pmos_lvt  l=21n  nfin=1  asej=4.59e-16   adej=9.18e-16   psej=3.4e-08   pdej=9.5e-08   $ master keeper clocked, on while ck high
N195  fs3_m     ci      fs3_m_kn  vss  nmos_lvt  l=21n  nfin=1  asej=4.59e-16   adej=9.18e-16   psej=3.4e-08   pdej=9.5e-08   $ master keeper clocked, on while ck high
N196  fs3_m_kn  fs3_mb  vss       vss  nmos_lvt  l=21n  nfin=1  asej=9.18e-16   adej=4.59e-16   psej=9.5e-08   pdej=3.4e-08   $ master keeper, minimum
N197  fs3_s     ci      fs3_mb    vss  nmos_lvt  l=21n  nfin=1  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ slave input gate, open while ck high
N198  fs3_s     cb      fs3_mb    vdd  pmos_lvt  l=21n  nfin=1  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ slave input gate, open while ck high
N199  s3_x      fs3_s   vdd       vdd  pmos_lvt  l=21n  nfin=2  asej=1.836e-15  adej=9.18e-16   psej=1.22e-07  pdej=3.4e-08   $ slave inverter with reset: 2-stack, doubled
N200  s3        rst     s3_x      vdd  pmos_lvt  l=21n  nfin=2  asej=9.18e-16   adej=1.836e-15  psej=3.4e-08   pdej=1.22e-07  $ slave inverter with reset: 2-stack, doubled
N201  s3        fs3_s   vss       vss  nmos_lvt  l=21n  nfin=1  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ slave inverter with reset: parallel pull-down
N202  s3        rst     vss       vss  nmos_lvt  l=21n  nfin=1  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ slave inverter with reset: parallel pull-down
N203  fs3_s_kp  s3      vdd       vdd  pmos_lvt  l=21n  nfin=1  asej=9.18e-16   adej=4.59e-16   psej=9.5e-08   pdej=3.4e-08   $ slave keeper, minimum
N204  fs3_s     ci      fs3_s_kp  vdd  pmos_lvt  l=21n  nfin=1  asej=4.59e-16   adej=9.18e-16   psej=3.4e-08   pdej=9.5e-08   $ slave keeper clocked, on while ck low
N205  fs3_s     cb      fs3_s_kn  vss  nmos_lvt  l=21n  nfin=1  asej=4.59e-16   adej=9.18e-16   psej=3.4e-08   pdej=9.5e-08   $ slave keeper clocked, on while ck low
N206  fs3_s_kn  s3      vss       vss  nmos_lvt  l=21n  nfin=1  asej=9.18e-16   adej=4.59e-16   psej=9.5e-08   pdej=3.4e-08   $ slave keeper, minimum
N207  s3b       s3      vdd       vdd  pmos_lvt  l=21n  nfin=1  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ complement output
N208  s3b       s3      vss       vss  nmos_lvt  l=21n  nfin=1  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ complement output
* flop ft: D=dt Q=t QB=tb, async set (rstb=0 -> Q=1)
N209  ft_m     cb     dt       vss  nmos_lvt  l=21n  nfin=1  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ master input gate, open while ck low
N210  ft_m     ci     dt       vdd  pmos_lvt  l=21n  nfin=1  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ master input gate, open while ck low
N211  ft_mb_x  ft_m   vdd      vdd  pmos_lvt  l=21n  nfin=2  asej=1.836e-15  adej=9.18e-16   psej=1.22e-07  pdej=3.4e-08   $ master inverter with set: 2-stack, doubled
N212  ft_mb    rst    ft_mb_x  vdd  pmos_lvt  l=21n  nfin=2  asej=9.18e-16   adej=1.836e-15  psej=3.4e-08   pdej=1.22e-07  $ master inverter with set: 2-stack, doubled
N213  ft_mb    ft_m   vss      vss  nmos_lvt  l=21n  nfin=1  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ master inverter with set: parallel pull-down
N214  ft_mb    rst    vss      vss  nmos_lvt  l=21n  nfin=1  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ master inverter with set: parallel pull-down
N215  ft_m_kp  ft_mb  vdd      vdd  pmos_lvt  l=21n  nfin=1  asej=9.18e-16   adej=4.59e-16   psej=9.5e-08   pdej=3.4e-08   $ master keeper, minimum: weaker than the input gate
N216  ft_m     cb     ft_m_kp  vdd  pmos_lvt  l=21n  nfin=1  asej=4.59e-16   adej=9.18e-16   psej=3.4e-08   pdej=9.5e-08   $ master keeper clocked, on while ck high
N217  ft_m     ci     ft_m_kn  vss  nmos_lvt  l=21n  nfin=1  asej=4.59e-16   adej=9.18e-16   psej=3.4e-08   pdej=9.5e-08   $ master keeper clocked, on while ck high
N218  ft_m_kn  ft_mb  vss      vss  nmos_lvt  l=21n  nfin=1  asej=9.18e-16   adej=4.59e-16   psej=9.5e-08   pdej=3.4e-08   $ master keeper, minimum
N219  ft_s     ci     ft_mb    vss  nmos_lvt  l=21n  nfin=1  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ slave input gate, open while ck high
N220  ft_s     cb     ft_mb    vdd  pmos_lvt  l=21n  nfin=1  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ slave input gate, open while ck high
N221  t        ft_s   vdd      vdd  pmos_lvt  l=21n  nfin=1  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ slave inverter with set: parallel pull-up
N222  t        rstb   vdd      vdd  pmos_lvt  l=21n  nfin=1  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ slave inverter with set: parallel pull-up
N223  t        ft_s   t_x      vss  nmos_lvt  l=21n  nfin=2  asej=9.18e-16   adej=1.836e-15  psej=3.4e-08   pdej=1.22e-07  $ slave inverter with set: 2-stack, doubled
N224  t_x      rstb   vss      vss  nmos_lvt  l=21n  nfin=2  asej=1.836e-15  adej=9.18e-16   psej=1.22e-07  pdej=3.4e-08   $ slave inverter with set: 2-stack, doubled
N225  ft_s_kp  t      vdd      vdd  pmos_lvt  l=21n  nfin=1  asej=9.18e-16   adej=4.59e-16   psej=9.5e-08   pdej=3.4e-08   $ slave keeper, minimum
N226  ft_s     ci     ft_s_kp  vdd  pmos_lvt  l=21n  nfin=1  asej=4.59e-16   adej=9.18e-16   psej=3.4e-08   pdej=9.5e-08   $ slave keeper clocked, on while ck low
N227  ft_s     cb     ft_s_kn  vss  nmos_lvt  l=21n  nfin=1  asej=4.59e-16   adej=9.18e-16   psej=3.4e-08   pdej=9.5e-08   $ slave keeper clocked, on while ck low
N228  ft_s_kn  t      vss      vss  nmos_lvt  l=21n  nfin=1  asej=9.18e-16   adej=4.59e-16   psej=9.5e-08   pdej=3.4e-08   $ slave keeper, minimum
N229  tb       t      vdd      vdd  pmos_lvt  l=21n  nfin=1  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ complement output
N230  tb       t      vss      vss  nmos_lvt  l=21n  nfin=1  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ complement output
* flop ff: D=df Q=fq, async reset (rstb=0 -> Q=0)
N231  ff_m     cb     df       vss  nmos_lvt  l=21n  nfin=1  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ master input gate, open while ck low
N232  ff_m     ci     df       vdd  pmos_lvt  l=21n  nfin=1  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ master input gate, open while ck low
N233  ff_mb    ff_m   vdd      vdd  pmos_lvt  l=21n  nfin=1  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ master inverter with reset: parallel pull-up
N234  ff_mb    rstb   vdd      vdd  pmos_lvt  l=21n  nfin=1  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ master inverter with reset: parallel pull-up
N235  ff_mb    ff_m   ff_mb_x  vss  nmos_lvt  l=21n  nfin=1  asej=4.59e-16   adej=9.18e-16   psej=3.4e-08   pdej=9.5e-08   $ master inverter with reset: 2-stack, minimum (off the counting path)
N236  ff_mb_x  rstb   vss      vss  nmos_lvt  l=21n  nfin=1  asej=9.18e-16   adej=4.59e-16   psej=9.5e-08   pdej=3.4e-08   $ master inverter with reset: 2-stack, minimum (off the counting path)
N237  ff_m_kp  ff_mb  vdd      vdd  pmos_lvt  l=21n  nfin=1  asej=9.18e-16   adej=4.59e-16   psej=9.5e-08   pdej=3.4e-08   $ master keeper, minimum: weaker than the input gate
N238  ff_m     cb     ff_m_kp  vdd  pmos_lvt  l=21n  nfin=1  asej=4.59e-16   adej=9.18e-16   psej=3.4e-08   pdej=9.5e-08   $ master keeper clocked, on while ck high
N239  ff_m     ci     ff_m_kn  vss  nmos_lvt  l=21n  nfin=1  asej=4.59e-16   adej=9.18e-16   psej=3.4e-08   pdej=9.5e-08   $ master keeper clocked, on while ck high
N240  ff_m_kn  ff_mb  vss      vss  nmos_lvt  l=21n  nfin=1  asej=9.18e-16   adej=4.59e-16   psej=9.5e-08   pdej=3.4e-08   $ master keeper, minimum
N241  ff_s     ci     ff_mb    vss  nmos_lvt  l=21n  nfin=1  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ slave input gate, open while ck high
N242  ff_s     cb     ff_mb    vdd  pmos_lvt  l=21n  nfin=1  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ slave input gate, open while ck high
N243  fq_x     ff_s   vdd      vdd  pmos_lvt  l=21n  nfin=2  asej=1.836e-15  adej=9.18e-16   psej=1.22e-07  pdej=3.4e-08   $ slave inverter with reset: 2-stack, doubled
N244  fq       rst    fq_x     vdd  pmos_lvt  l=21n  nfin=2  asej=9.18e-16   adej=1.836e-15  psej=3.4e-08   pdej=1.22e-07  $ slave inverter with reset: 2-stack, doubled
N245  fq       ff_s   vss      vss  nmos_lvt  l=21n  nfin=1  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ slave inverter with reset: parallel pull-down
N246  fq       rst    vss      vss  nmos_lvt  l=21n  nfin=1  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ slave inverter with reset: parallel pull-down
N247  ff_s_kp  fq     vdd      vdd  pmos_lvt  l=21n  nfin=1  asej=9.18e-16   adej=4.59e-16   psej=9.5e-08   pdej=3.4e-08   $ slave keeper, minimum
N248  ff_s     ci     ff_s_kp  vdd  pmos_lvt  l=21n  nfin=1  asej=4.59e-16   adej=9.18e-16   psej=3.4e-08   pdej=9.5e-08   $ slave keeper clocked, on while ck low
N249  ff_s     cb     ff_s_kn  vss  nmos_lvt  l=21n  nfin=1  asej=4.59e-16   adej=9.18e-16   psej=3.4e-08   pdej=9.5e-08   $ slave keeper clocked, on while ck low
N250  ff_s_kn  fq     vss      vss  nmos_lvt  l=21n  nfin=1  asej=9.18e-16   adej=4.59e-16   psej=9.5e-08   pdej=3.4e-08   $ slave keeper, minimum

* ---- fb output buffer ----
N251  fbb  fq   vdd  vdd  pmos_lvt  l=21n  nfin=2  asej=1.836e-15  adej=1.836e-15  psej=1.22e-07  pdej=1.22e-07  $ fb buffer, first stage
N252  fbb  fq   vss  vss  nmos_lvt  l=21n  nfin=2  asej=1.836e-15  adej=1.836e-15  psej=1.22e-07  pdej=1.22e-07  $ fb buffer, first stage
N253  fb   fbb  vdd  vdd  pmos_lvt  l=21n  nfin=4  asej=3.672e-15  adej=3.672e-15  psej=1.76e-07  pdej=1.76e-07  $ fb buffer: PFD input and logic clock pin, plus wire
N254  fb   fbb  vss  vss  nmos_lvt  l=21n  nfin=4  asej=3.672e-15  adej=3.672e-15  psej=1.76e-07  pdej=1.76e-07  $ fb buffer: PFD input and logic clock pin, plus wire

* ---- wire loads ----
Cw1    cb        vss  {cwire}
Cw2    ci        vss  {cwire}
Cw3    d0        vss  {cwire}
Cw4    d0_x      vss  {cwire}
Cw5    d1        vss  {cwire}
Cw6    d1_x      vss  {cwire}
Cw7    d2        vss  {cwire}
Cw8    d2_x      vss  {cwire}
Cw9    d3        vss  {cwire}
Cw10   d3_x      vss  {cwire}
Cw11   df        vss  {cwire}
Cw12   df_x      vss  {cwire}
Cw13   df_z      vss  {cwire}
Cw14   dt        vss  {cwire}
Cw15   dt_x      vss  {cwire}
Cw16   fbb       vss  {cwire}
Cw17   ff_m      vss  {cwire}
Cw18   ff_m_kn   vss  {cwire}
Cw19   ff_m_kp   vss  {cwire}
Cw20   ff_mb     vss  {cwire}
Cw21   ff_mb_x   vss  {cwire}
Cw22   ff_s      vss  {cwire}
Cw23   ff_s_kn   vss  {cwire}
Cw24   ff_s_kp   vss  {cwire}
Cw25   fq        vss  {cwire}
Cw26   fq_x      vss  {cwire}
Cw27   fs0_m     vss  {cwire}
Cw28   fs0_m_kn  vss  {cwire}
Cw29   fs0_m_kp  vss  {cwire}
Cw30   fs0_mb    vss  {cwire}
Cw31   fs0_mb_x  vss  {cwire}
Cw32   fs0_s     vss  {cwire}
Cw33   fs0_s_kn  vss  {cwire}
Cw34   fs0_s_kp  vss  {cwire}
Cw35   fs1_m     vss  {cwire}
Cw36   fs1_m_kn  vss  {cwire}
Cw37   fs1_m_kp  vss  {cwire}
Cw38   fs1_mb    vss  {cwire}
Cw39   fs1_s     vss  {cwire}
Cw40   fs1_s_kn  vss  {cwire}
Cw41   fs1_s_kp  vss  {cwire}
Cw42   fs2_m     vss  {cwire}
Cw43   fs2_m_kn  vss  {cwire}
Cw44   fs2_m_kp  vss  {cwire}
Cw45   fs2_mb    vss  {cwire}
Cw46   fs2_s     vss  {cwire}
Cw47   fs2_s_kn  vss  {cwire}
Cw48   fs2_s_kp  vss  {cwire}
Cw49   fs3_m     vss  {cwire}
Cw50   fs3_m_kn  vss  {cwire}
Cw51   fs3_m_kp  vss  {cwire}
Cw52   fs3_mb    vss  {cwire}
Cw53   fs3_mb_x  vss  {cwire}
Cw54   fs3_s     vss  {cwire}
Cw55   fs3_s_kn  vss  {cwire}
Cw56   fs3_s_kp  vss  {cwire}
Cw57   ft_m      vss  {cwire}
Cw58   ft_m_kn   vss  {cwire}
Cw59   ft_m_kp   vss  {cwire}
Cw60   ft_mb     vss  {cwire}
Cw61   ft_mb_x   vss  {cwire}
Cw62   ft_s      vss  {cwire}
Cw63   ft_s_kn   vss  {cwire}
Cw64   ft_s_kp   vss  {cwire}
Cw65   g         vss  {cwire}
Cw66   g_n       vss  {cwire}
Cw67   g_p       vss  {cwire}
Cw68   h         vss  {cwire}
Cw69   h_n       vss  {cwire}
Cw70   h_p       vss  {cwire}
Cw71   m0b       vss  {cwire}
Cw72   m0i       vss  {cwire}
Cw73   m1b       vss  {cwire}
Cw74   m1i       vss  {cwire}
Cw75   n0        vss  {cwire}
Cw76   n0_x      vss  {cwire}
Cw77   n1        vss  {cwire}
Cw78   n1_x      vss  {cwire}
Cw79   n3        vss  {cwire}
Cw80   n3_x      vss  {cwire}
Cw81   p0        vss  {cwire}
Cw82   p0_x      vss  {cwire}
Cw83   p1        vss  {cwire}
Cw84   p1_x      vss  {cwire}
Cw85   p2        vss  {cwire}
Cw86   p2_x      vss  {cwire}
Cw87   p3        vss  {cwire}
Cw88   p3_x      vss  {cwire}
Cw89   rst       vss  {cwire}
Cw90   s0        vss  {cwire}
Cw91   s0_x      vss  {cwire}
Cw92   s0b       vss  {cwire}
Cw93   s1        vss  {cwire}
Cw94   s1b       vss  {cwire}
Cw95   s2        vss  {cwire}
Cw96   s2b       vss  {cwire}
Cw97   s3        vss  {cwire}
Cw98   s3_x      vss  {cwire}
Cw99   s3b       vss  {cwire}
Cw100  t         vss  {cwire}
Cw101  t_x       vss  {cwire}
Cw102  tb        vss  {cwire}
Cw103  x1        vss  {cwire}
Cw104  x1_a      vss  {cwire}
Cw105  x1_c      vss  {cwire}
Cw106  x1_p      vss  {cwire}
Cw107  x2        vss  {cwire}
Cw108  x2_a      vss  {cwire}
Cw109  x2_c      vss  {cwire}
Cw110  x2_p      vss  {cwire}
Cw111  x3        vss  {cwire}
Cw112  x3_a      vss  {cwire}
Cw113  x3_c      vss  {cwire}
Cw114  x3_p      vss  {cwire}
Cw115  yt        vss  {cwire}
Cw116  yt_x      vss  {cwire}
Cw117  z10       vss  {cwire}
Cw118  z10_x     vss  {cwire}
Cw119  z10b      vss  {cwire}
Cw120  z210      vss  {cwire}
Cw121  z210_x    vss  {cwire}
Cw122  z210_z    vss  {cwire}
Cw123  z210b     vss  {cwire}
Cw124  z321      vss  {cwire}
Cw125  z321_x    vss  {cwire}
Cw126  z321_z    vss  {cwire}
Cw127  fb        vss  {cwire}
.ends cnt
