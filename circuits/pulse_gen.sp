* pulse_gen: injection pulse generator, the current kick's pulse generator, the detector's delayed and
* trimmed reference (refd), and the retiming of the logic's level inputs (inj_en, kick_en, div_rst) to
* the reference.
* Ports: ref inj_en kick_en inj_hold div_rst z4 z3 z2 z1 z0 inj kick refd div_rstb vdd vss.
*   in:  ref (125 MHz reference), inj_en (high: inject through the switch), kick_en (high: kick
*        through inj_pair), div_rst (divider reset request, active high), z4..z0 (detector-zero trim
*        code, z4 the MSB; code 16 nominal, a higher code makes refd later), all CMOS levels; the
*        logic (clocked by ref) changes inj_en, kick_en and div_rst 0.1 to 0.5 ns after a rising ref
*        edge. inj_hold (high: no switch pulse, the kick's), a CMOS level from the logic's div domain, high only
*        while a reference loss is held with the kick selected (onilck_ctrl), asynchronous to ref.
*   out: inj (active high, into bank_inj's injection driver inverter XDIp/XDIn, whose output injb is
*        the switch's gate), kick (active high, about 100 ps, into inj_pair's driver, whose output kg
*        is the kick's tail gate), refd (bbpd's clk), div_rstb (the retimed divider reset, active low,
*        to div2_tspc and div8).
* Topology:
*   ref -> input inverters i1 (2u/4u), i2 (4u/8u) -> rb (inverted), r: squares the off-chip edge (100 ps
*   edges through the source's 50 ohm in the bench). r and rb also clock the five latches below.
*   Delay-and-AND with the AND in the output stage: inj = NOR(xa, xb), where
*     xa = NOT(r AND en): NAND2(r, en) and two inverters (16u/32u, 16u/32u), a plain step;
*     xb = r delayed: rb -> rppd Xrd (0.5u x 1.3u, about 0.7 kohm) -> cap_cmim Xcd (4.1u x 4.1u)
*     -> two inverters (2.5u/5u, nd and nr) -> three inverters (2u/4u, 12u/24u, 16u/32u), a plain
*     step.
*   inj rises when xa falls (r's rising edge) and falls when xb rises (path B's delay later): one pulse
*   on each rising ref edge, none on the falling edge (xa is high again before xb falls) and none with
*   en low (xa stays high). Both edges of the pulse come from full-swing steps through their own
*   driver chains, so no stage in the chain has to pass a 100 ps pulse into a large load (the first
*   cut's NAND3 and driver gave only a runt at the slow corner: notes/timing-pulse-slow-corner.md).
*   The width is path B's delay less path A's: part RC (Xrd and Xcd, which widen it by their own
*   corners) and part the two inverters' gate delays, which slow down at the slow corner. In
*   bank_inj the pulse becomes the switch's on-time (injb low), and the pull a pulse grows with that
*   on-time and with the switch's width; the switch's on-resistance is high at slow and low at fast,
*   so the width, which widens at slow and narrows at fast, works against the switch's spread. Xcd
*   4.1u square set the width near 97 ps at typical (96.6 ps, below) with the switch's driver as
*   the load (Xcd was
*   3.2u with the former injection tail as the load). The rppd is the width's R: a pass gate in its
*   place (the on-time following the switch's own on-resistance) was run and taken back (commits
*   4e9daf2 and ccc29bc of main: its wider pulse at slow gave a pull of +2.6 ps at most on the early
*   side; the amplitude's kick grows faster than the pull with the on-time).
*   en: inj_en through a flip-flop on r's falling edge (latch la transparent while r is high, lb while
*   r is low; its output enl), then en = enl AND NOT inj_hold (an inverter 0.5u/1u and a NOR2, two
*   series PMOS 4u and two NMOS 1u, which drives the NAND2's en input as lb's own inverter did).
*   inj_hold: a reference that stops low leaves la (and the kick's lc) closed on the enables as they
*   stood before the loss, so without the hold the first returning edge gave the switch's pulse
*   whatever the logic asked for during the loss. With it the switch's pulse is off and the kick's
*   on (ken = kenl OR inj_hold, below) from the first returning edge. The hold changes only while no
*   edge comes or just after the edge at which the logic takes the loss, when enl is already low and
*   kenl high (the flip-flops took the logic's enables, the kick's, at the first returning fall:
*   onilck_ctrl), so it cuts no pulse short.
*   inj_en changes while rising edge n's pulse is being formed; la passes it while r is high, lb
*   takes it at r's fall and holds it through edge n+1, so each edge gives a whole pulse or none,
*   never a runt. A latch transparent while r is low alone would close at r's rise, 0.1 ns or more
*   after ref's at the slow corner, inside the window in which inj_en may change.
*   kick: a second delay-and-AND from its own input inverter Xki1 (2u/4u, on ref beside i1): kr1 ->
*   rppd Xker (0.5u x 7.05u) -> node kq, on which a cap_cmim Xkec (2u square) and the receiver Xke2's
*   gate -> kr (ref, delayed) -> Xke3 -> krb. kick = NOR(xc, xd), where xc = NAND2(kr, ken) itself
*   and xd = kr delayed: krb -> rppd Xrk (0.5u x 1.6u) -> kd0 with cap_cmim Xck (2.5u square) ->
*   inverter Xm1 -> xd. kick rises when xc falls and falls when xd rises, one kick on each rising
*   ref edge while ken is high, none on the falling edge (xc is high again before xd falls). kick_en
*   goes through its own flip-flop on kr's falling edge (lc transparent while kr is high, ld while
*   it is low; ken steady through each rising edge of kr), for the same reason as inj_en: each edge
*   gives a whole kick or none. inj, refd and div_rstb do not see the kick's path: it has its own
*   input inverter (its gate on ref is the only load shared) and nets.
*   Where the kick sits: inj_pair's stable zero falls on the switch's zero b when the kick's tail
*   gate (kg) follows the switch's gate (injb) by P, measured 52 / 52 / 67 ps at typical / slow /
*   fast (kick_pull.sp's kick alone against inj_pull.sp's zero b, with each gate's timing from
*   this cell: the note "inj_pair and pulse_gen's kick: the sizing attempts", attempts 2 to 5); P
*   is the tank's, not this cell's: the kick moves the amplitude most where its pull is zero, and
*   the amplitude's return turns into phase differently at fast. The kick's centre comes 20.1 /
*   -6.4 / 26.5 ps after inj's at the ports, kg's 64.4 / 52.9 / 60.1 ps after injb's (figures
*   below). kg's lag behind injb is a difference of two paths from ref: inj's
*   gates (which scale 0.76 to 1.37 of typical over the corners) and the kick's, mostly the RC
*   kr1-kq, which scales less (a picosecond of it 0.84 at fast, 1.19 at slow). A lag of gates
*   beside inj's would miss P by about +19 ps at slow and -28 ps at fast once placed at typical;
*   with the RC the lag shrinks less at fast and grows less at slow. What is left: P asks for a lag
*   that grows at fast against typical, which no kit delay does, and the RC's share is set where the
*   misses at typical and fast balance (near +/-10 ps in the block benches; on the tank at the
*   landing codes the model bench reads the kick's zero 16.9 ps before the switch's chosen zero at
*   typical, 1.1 ps before it at slow and 3.5 ps after it at fast: inj_pair's header).
*   div_rstb: div_rst through a flip-flop on r's falling edge (ra, rb_: taken 4 ns after it changed,
*   the same hold-free reason) and a latch transparent while r is high (rc), then an inverter (Xr2),
*   two dstages (Xr4, Xr5) and the output inverter (Xr3): it changes only at a fixed delay after a
*   rising ref edge, one reference cycle after the logic asked (a full cycle of set-up). The release
*   must land far from the counted clk_out edges at every corner: the first counted edge after it
*   must be the detector's slot (the one whose div edge meets refd), with the locked edges free to
*   sit at least 150 ps earlier or later than the slot (the tank starts 100 ps or so from lock, and
*   the trim moves refd by tens of ps). The slot moves with refd and the whole divider's delay, both
*   gate delays that scale alike over corners; so does Xr4 and Xr5's delay, and their fan-out sets it
*   where the least of div8's block bench's margins at the three corners and both pol states is
*   largest: 170.9 ps (the late side at slow, pol = 0; the early side at fast, pol = 1, 174.8 ps:
*   div8's header). With Xr2 and Xr3 alone the release came 96.6 / 134.2 / 71.9 ps earlier at
*   typical / slow / fast and the late side at slow had 8.8 ps (notes/div8-release-margin-slow.md,
*   notes/div8-release-centred.md).
*   The latch (plat): a TG (1u/1u), an inverter and a weak inverter keeper (0.15u/0.65u NMOS,
*   0.3u/0.65u PMOS), static: each holds for a whole half cycle, and without a reference (its loss)
*   it holds for as long as the reference is gone, where a dynamic node would drift and release or
*   reset the divider, or give a runt at the reference's return.
*   refd: the detector's sampling edge, ref delayed through a chain of 20 inversions from r: q1..q4
*   (1u/2u, each with an idle 0.5u/1u gate as fan-out load), q7, q8 (1u/2u with an idle 1.5u/3u
*   gate), p1..p6 (1u/2u with a 3u/6u idle gate; p3 also loads a cap_cmim Xcp3, 3.85u square,
*   about 22.9 fF), p7 (1u/2u with a 4.07u/8.14u idle gate), the trim stage (three inversions: its
*   driver, its receiver and u1), u2, u3 (like q1), q5 1.5u/3u and q6 4u/8u ng=2 (for bbpd's clk
*   input, about 32 fF).
*   It is a replica, in CMOS gate delays, of the path from ref to div's locked edge: the pulse
*   generator, the buffer and the divider, all gate delays that scale alike over corners. The
*   chain's length and fan-outs and the fixed capacitor on the trim node (Xcn, below) set code 16 so
*   that the detector's zero at the three corners sits inside the trim's range: with the switch the
*   tank locks at a zero crossing, a quarter tank period from where the current injection locked,
*   and q7, q8 and Xcn 2.2u square moved refd for it (notes/loop-switch-detector-slot.md; commit
*   4e9daf2 of main: the detector's zero toward the pull's strong side). p1..p6's fan-out (3u/6u,
*   4.2u/8.4u before) and Xcp3 then moved refd earlier by 34.2 / 31.6 / 31.8 ps at typical / slow /
*   fast (the block bench, below): the model bench had read the detector's zero at code 16 at -34.0
*   / -32.3 / -32.1 ps (refd late by about the same time at every corner), and the zero calibration
*   set the trim at 7 / 11 / 4 (notes/refd-earlier.md). The change must be equal in ps at the three
*   corners, and neither a change of the gate fan-outs nor one of Xcn gives that: each moves refd as
*   a gate delay does, 1.35 to 1.37 / 0.73 to 0.76 times its typical move at slow / fast. A cap_cmim
*   load on a 1u/2u stage spreads more (about 1.6 / 0.66: cap_cmim's own wcs/bcs corner comes on top
*   of the driver's), so less fan-out and one cap_cmim load together give an equal change: Xcp3's
*   size sets the balance between slow and fast, the fan-out the amount (the tries: that note). That
*   balance is a fit to the three corners, in which cap_wcs comes with ss and cap_bcs with ff (as in
*   the replicated path, whose wire loads are cap_cmim too); at other points of process, supply and
*   temperature the change differs by a few ps (the note). The detector's zero at code 16 and the
*   trim the calibration sets at each corner are the model bench's, not rerun here. What a fixed
*   chain cannot follow the trim takes.
*   Trim stage: p7 -> driver (2u/4u) -> rppd (0.5u x 3.2u, about 1.8 kohm) -> node tt -> receiver
*   (1u/2u) -> u0 -> inverter -> u1. On tt a fixed cap_cmim Xcn (2.2u square, 4.84 um2, five times
*   the area of the trim's LSB capacitor) sets where code 16 sits (above). On tt, five binary
*   cap_cmim (1.6 fF x 2^k: 0.98u .. 4.08u square,
*   sized so area and perimeter terms double) each to vss through an NMOS switch (0.25u x 2^k, ng=1,
*   gate z_k): a bit on adds its capacitance to the RC, a higher code is later. A passive RC was chosen
*   over switched loads on an inverter's output in the hope that rppd and cap_cmim (+-10 % each at the
*   corners) would set the step rather than a gate's drive; measured, the step still moves nearly as
*   a gate delay does (3.53 / 4.81 / 2.56 ps at typical / slow / fast, below): the driver's and the
*   switches' resistance and the receiver's threshold on tt's slow edge weigh as much as the rppd. A
*   larger rppd against a stronger driver would weigh the passive part more (not tried). Five switches
*   and five capacitors are few devices. tt rises on refd's rising edge: an off
*   bit's bottom plate is then pushed up (its switch's junction reverse biased) and never below vss,
*   so an off bit stays off with no diode clamping. All switches at ng=1 keep each bit's junction
*   2^k times the LSB's, so the bits stay binary (monotone at every corner, below).
* Sizes: the NOR2 drives bank_inj's injection driver inverter (XDIp 12u, XDIn 24u: 36u of gate and
*   its Miller overlap to injb) and inj's wire: its two series PMOS are 60u each (ng=20; the stack
*   acts as a 30u PMOS), its two parallel NMOS 16u each (ng=4), so inj's rise, through the stack,
*   and its fall are near equal (figures below). Each NOR input is 76u of gate (a 60u PMOS and a 16u
*   NMOS); the last inverter of each path (Xa2, Xb3: 16u/32u) drives it at a fan-out near 1.6 and
*   takes its input from Xa1 (16u/32u, path A) or Xb2 (12u/24u, path B). The series PMOS at the
*   output node takes xa (the edge that starts the pulse arrives last there), the one at vdd takes
*   xb. NAND2: NMOS 8u (ng=4) in series, PMOS 6u; lb's output inverter (1u/2u) drives its en input
*   (about 20 fF) within the half cycle it has. The inverter after path B's RC (2.5u/5u) is its only
*   load. Latch TGs 1u against 0.15u keepers of 0.65u length: the TG's driver (the logic's output
*   or the previous latch) overturns the keeper. rc's inverter 0.5u/1u, then Xr2 0.5u/1u, Xr4 and Xr5
*   (dstage: 1u/2u, each loaded by an idle 1.6u/3.2u gate, fw = 1.6; the fan-out sets the release's
*   delay: 0.5 / 1 / 2 / 3 in a scratch copy of the bench moved it about 71 / 85 / 111 / 137 ps at
*   typical, fw = 1.6 96.6 ps in the bench) and Xr3 1u/2u: div_rstb drives 2u + 1u in div2_tspc,
*   3 x 1u in div8 and about 5 fF of wire at a 62 ps edge (typical).
*   Kick path: Xker 0.5u x 7.05u and Xkec 2u square place kg P after injb (above); its length is
*   the trim of that place (a picosecond of it moves kg 1.19 ps at slow, 0.84 at fast). Path D's
*   RC (Xrk 0.5u x 1.6u, Xck 2.5u square) sets the kick's width, about 100 ps at typical; it widens
*   at slow (about 1.28 of typical) against the tail's lower current there (inj_pair's header). The
*   NOR2's two series PMOS are 56u each (ng=28) and its two NMOS 14u each (ng=7): they drive inj_pair's
*   first inverter (48u of gate; it was 30u when these sizes were chosen) and the kick's wire with
*   whole kicks at slow (40u / 10u let the kick peak at 1.02 V there, with 30u). The NAND2 (NMOS 16u in series, PMOS 10u) drives the NOR2's xc input
*   (70u of gate) straight, and Xm1 (6u/12u) its xd input, so that the kick's path holds few gate
*   delays beside its RC. Xki1 2u/4u: 6u of gate on ref, which doubles ref's input charge and moves
*   every edge after ref by about 0.5 ps (1u/2u halved that and moved the kick's misses apart: the
*   sizing note, attempt 5); Xke2 4u/8u (its gate part of kq's capacitance), Xke3 4u/8u (krb drives Xrk and the latches).
*   Latches lc, ld as la, lb.
* Junction areas: as/ad/ps/pd left 0, the kit's formula computes them from w and ng.
* Wire loads (cap_cmim sized to the estimate, 0.1 fF/um): r 2 fF (20 um to the NAND, RC and refd chain),
*   na 1 fF, nd 1 fF (10 um between path B's inverters), xa 3 fF and xb 3 fF (30 um to the output
*   stage); kr 1 fF (10 um to the NAND2, the latches and Xke3), xc 3 fF and xd 3 fF (30 um to the
*   kick's NOR2); inj's 3 fF, kick's 3 fF, refd's 3 fF and div_rstb's
*   5 fF (50 um to the divider) are in the benches' loads. tt's wire is within the trim stage (a few
*   um).
* Measured (benches/blocks/pulse_gen.sp: inj into bank_inj itself, i.e. its driver inverter XDIp/XDIn
* and on injb the switch XSW, with outp and outn both held at vdd and bank code 0, and 3 fF of wire;
* kick into inj_pair itself (its tank nodes at vdd) and 3 fF; refd into bbpd and 3 fF; div_rstb into
* the divider's reset gates and 5 fF; inj_en, kick_en, div_rst and z from kit inverters, inj_hold at
* vss; ref port at vdd/2 to inj at vdd/2; edges 10-90 %; supply is pulse_gen's own, bank_inj's and
* inj_pair's drivers being on the bench's vdd; schematic). Run on the tree of commit 16f824d from the
* repository root: `SPICE_USERINIT_DIR=build/spiceinit PDK=ihp-sg13g2 ngspice -b FILE`, FILE a copy of
* the bench in build/ with its first .include swapped for benches/corners/C.spice (C typical, slow,
* fast), one whole run at each corner. That tree's bank_inj has its driver XDIp 12u on nw / XDIn 24u
* (bank_inj's header); on this bench nw rests at vdd (outp and outn are held there), so injb's
* figures are the driver's with its PMOS source at vdd, not at the locked tank's well: the weaker
* XDIp lengthens injb's rise here (the on-time on the tank itself is benches/blocks/inj_idle.sp's,
* bank_inj's header). kick's and refd's figures and div_rstb's are the same, to the digits below, as
* in the run on 15b7e2e (the former driver 24u / 12u), and every figure but div_rstb's as in the run
* on db26136 (before Xr4 and Xr5): kick and refd see neither change.
*   typical: inj peak 1.25 V, width 98.0 ps, delay to rise 248.2 ps, to pulse centre 297.3 ps, edges
*            39.3/33.8 ps; injb (the switch's gate) down to -0.054 V, below vdd/2 for 120.3 ps and
*            below vdd - 0.35 V for 135.3 ps (from 260.8 ps after ref), its centre at vdd/2 324.9 ps
*            after ref, edges 16.8/46.6 ps (fall/rise); kick peak 1.12 V, width 100.6 ps, centre
*            319.7 ps after ref (22.4 ps after inj's), edges 49.3/61.1 ps, kg (the tail's gate) 108.5
*            ps wide, its centre 380.9 ps after ref; supply 313 uA; refd at code 16 1230.4 ps (33.3 ps
*            a q stage), code 0 1171.1, code 31 1280.4 ps (-59.4 / +50.0 ps about code 16), step 3.53
*            ps mean (3.22 to 4.00), monotone over the 32 codes; skip test passed for inj and kick; on
*            ref's fall inj 0.046 V and kick 0.018 V at most; div_rstb falls 382.5 and rises 370.9 ps
*            after its ref edge (61.5 ps rise); input charge over a rising edge / vdd: ref 23.9, inj_en
*            13.3, kick_en 13.3, div_rst 12.1 fF.
*   slow:    inj peak 1.18 V, width 126.0 ps, delay to rise 345.2 ps, to pulse centre 408.2 ps,
*            edges 51.9/45.3 ps; injb down to -0.056 V, below vdd/2 for 156.1 ps and below vdd - 0.35 V
*            for 174.2 ps (from 363.0 ps after ref), its centre 446.0 ps after ref, edges 22.4/61.2 ps;
*            kick peak 1.05 V, width 128.3 ps, centre 404.4 ps after ref (3.8 ps before inj's), edges
*            65.0/82.5 ps, kg 136.7 ps wide, centre 487.9 ps after ref; supply 287 uA; refd at code 16
*            1720.5 ps (46.6 ps a q stage), code 0 1639.0, code 31 1788.3 ps (-81.5 / +67.8 ps about
*            code 16), step 4.82 ps mean (4.30 to 5.49), monotone; skip test passed for inj and kick;
*            on ref's fall inj 0.041 V and kick 0.016 V at most; div_rstb falls 531.6 and rises 518.9
*            ps after its ref edge (84.8 ps rise); input charge: ref 22.8, inj_en 12.1, kick_en 12.1,
*            div_rst 8.9 fF.
*   fast:    inj peak 1.30 V, width 75.2 ps, delay to rise 188.8 ps, to pulse centre 226.4 ps, edges
*            30.2/28.3 ps; injb down to -0.043 V, below vdd/2 for 92.4 ps and below vdd - 0.35 V for
*            105.2 ps (from 197.6 ps after ref), its centre 247.2 ps after ref, edges 13.6/36.6 ps; kick
*            peak 1.19 V, width 80.1 ps, centre 254.9 ps after ref (28.5 ps after inj's), edges
*            38.7/50.5 ps, kg 86.7 ps wide, centre 301.2 ps after ref; supply 344 uA; refd at code 16
*            913.7 ps (24.7 ps a q stage), code 0 871.0, code 31 950.3 ps (-42.7 / +36.5 ps about code
*            16), step 2.55 ps mean (2.37 to 2.88), monotone; skip test passed for inj and kick; on
*            ref's fall inj 0.058 V and kick 0.022 V at most; div_rstb falls 284.8 and rises 277.7 ps
*            after its ref edge (46.0 ps rise); input charge: ref 25.1, inj_en 13.8, kick_en 13.8,
*            div_rst 13.0 fF.
*   The kick's, kg's and the supply's figures are from the same bench and runs on the tree of
*   dc525f9 (inj_pair as drawn: XK1 16u / 32u, 48u of gate on kick, and the tail 144u; its schematic,
*   no wire loads); every other figure there is the one above to its last digit. The kick's place
*   after the switch's gate was sized with XK1 10u / 20u and not retrimmed since: kg now comes about
*   5 to 6 ps earlier (notes/inj-pair-layout.md, its pulse_gen section).
*   inj_en and kick_en changed 0.10 to 0.53 ns after their ref edge in the skip test (ports), at the
*   three corners. The hold (inj_hold) is not exercised by this bench (held at vss); the loop bench's
*   relock run (`make loop-relock`, one transistor deck with a reference loss) runs it.
.subckt pulse_gen ref inj_en kick_en inj_hold div_rst z4 z3 z2 z1 z0 inj kick refd div_rstb vdd vss
* ---- input buffer: sharpens the off-chip edge ----
Xi1n rb ref vss vss sg13_lv_nmos w=2u l=0.13u ng=1
Xi1p rb ref vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
Xi2n r rb vss vss sg13_lv_nmos w=4u l=0.13u ng=1
Xi2p r rb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1
* ---- latch: transparent while c is high (cb its complement); nb = NOT d, held by a weak inverter
.subckt plat d c cb nb vdd vss wo=1
Xtn d c n vss sg13_lv_nmos w=1u l=0.13u
Xtp d cb n vdd sg13_lv_pmos w=1u l=0.13u
Xin nb n vss vss sg13_lv_nmos w={wo*1e-6} l=0.13u
Xip nb n vdd vdd sg13_lv_pmos w={2*wo*1e-6} l=0.13u
Xkn n nb vss vss sg13_lv_nmos w=0.15u l=0.65u
Xkp n nb vdd vdd sg13_lv_pmos w=0.3u l=0.65u
.ends plat
* ---- inj_en: a flip-flop on r's falling edge (la transparent while r is high, lb while r is low);
* en is inj_en as it stood when r last fell, steady through each rising edge and its pulse ----
Xla inj_en r rb enb vdd vss plat
Xlb enb rb r enl vdd vss plat
* ---- the hold: en = enl AND NOT inj_hold (an inverter and a NOR2; en is static through each pulse) ----
Xhdin enq enl vss vss sg13_lv_nmos w=0.5u l=0.13u
Xhdip enq enl vdd vdd sg13_lv_pmos w=1u l=0.13u
Xhd1p eh1 enq vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
Xhd2p en inj_hold eh1 vdd sg13_lv_pmos w=4u l=0.13u ng=2
Xhd1n en enq vss vss sg13_lv_nmos w=1u l=0.13u
Xhd2n en inj_hold vss vss sg13_lv_nmos w=1u l=0.13u
* ---- path A: xa = NOT(r AND en) ----
Xg1n na r s1 vss sg13_lv_nmos w=8u l=0.13u ng=4
Xg2n s1 en vss vss sg13_lv_nmos w=8u l=0.13u ng=4
Xg1p na r vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
Xg2p na en vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
Xa1n a1 na vss vss sg13_lv_nmos w=16u l=0.13u ng=4
Xa1p a1 na vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8
Xa2n xa a1 vss vss sg13_lv_nmos w=16u l=0.13u ng=4
Xa2p xa a1 vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8
* ---- path B: xb = r delayed by the rppd-cap_cmim RC and two inverters ----
Xrd rb nr0 vss rppd w=0.5u l=1.3u b=0
Xcd nr0 vss cap_cmim w=4.1u l=4.1u
Xd1n nd nr0 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1
Xd1p nd nr0 vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1
Xd2n nr nd vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1
Xd2p nr nd vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1
Xb1n b1 nr vss vss sg13_lv_nmos w=2u l=0.13u ng=1
Xb1p b1 nr vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
Xb2n b2 b1 vss vss sg13_lv_nmos w=12u l=0.13u ng=3
Xb2p b2 b1 vdd vdd sg13_lv_pmos w=24u l=0.13u ng=6
Xb3n xb b2 vss vss sg13_lv_nmos w=16u l=0.13u ng=4
Xb3p xb b2 vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8
* ---- output stage: inj = NOR(xa, xb) ----
Xotp ot xb vdd vdd sg13_lv_pmos w=60u l=0.13u ng=20
Xobp inj xa ot vdd sg13_lv_pmos w=60u l=0.13u ng=20
Xoan inj xa vss vss sg13_lv_nmos w=16u l=0.13u ng=4
Xobn inj xb vss vss sg13_lv_nmos w=16u l=0.13u ng=4
* ---- refd: a replica delay chain of 20 inversions from r (15 dstage, the trim stage's 3, q5, q6) ----
* dstage: a 1u/2u inverter loaded by an idle inverter gate of fw (NMOS) / 2*fw (PMOS), as a fan-out
.subckt dstage a y vdd vss fw=0.5
Xn y a vss vss sg13_lv_nmos w=1u l=0.13u ng=1
Xp y a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
Xfn vss y vss vss sg13_lv_nmos w={fw*1u} l=0.13u
Xfp vdd y vdd vdd sg13_lv_pmos w={2*fw*1u} l=0.13u
.ends dstage
Xq1 r q1 vdd vss dstage
Xq2 q1 q2 vdd vss dstage
Xq3 q2 q3 vdd vss dstage
Xq4 q3 q4 vdd vss dstage
Xq7 q4 q7 vdd vss dstage fw=1.5
Xq8 q7 q8 vdd vss dstage fw=1.5
Xp1 q8 p1 vdd vss dstage fw=3.0
Xp2 p1 p2 vdd vss dstage fw=3.0
Xp3 p2 p3 vdd vss dstage fw=3.0
Xcp3 p3 vss cap_cmim w=3.85u l=3.85u
Xp4 p3 p4 vdd vss dstage fw=3.0
Xp5 p4 p5 vdd vss dstage fw=3.0
Xp6 p5 p6 vdd vss dstage fw=3.0
Xp7 p6 p7 vdd vss dstage fw=4.07
* ---- detector-zero trim: p7 -> driver -> rppd -> tt (binary switched cap_cmim) -> receiver -> u1 ----
Xtdn td p7 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
Xtdp td p7 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
Xtr td tt vss rppd w=0.5u l=3.2u b=0
Xtrn u0 tt vss vss sg13_lv_nmos w=1u l=0.13u ng=1
Xtrp u0 tt vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
Xu1n u1 u0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
Xu1p u1 u0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
Xcn tt vss cap_cmim w=2.2u l=2.2u
Xc0 tt k0 cap_cmim w=0.981u l=0.981u
Xc1 tt k1 cap_cmim w=1.408u l=1.408u
Xc2 tt k2 cap_cmim w=2.013u l=2.013u
Xc3 tt k3 cap_cmim w=2.868u l=2.868u
Xc4 tt k4 cap_cmim w=4.078u l=4.078u
Xk0 k0 z0 vss vss sg13_lv_nmos w=0.25u l=0.13u ng=1
Xk1 k1 z1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xk2 k2 z2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
Xk3 k3 z3 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
Xk4 k4 z4 vss vss sg13_lv_nmos w=4u l=0.13u ng=1
Xu2 u1 u2 vdd vss dstage
Xu3 u2 u3 vdd vss dstage
Xq5n q5 u3 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
Xq5p q5 u3 vdd vdd sg13_lv_pmos w=3.0u l=0.13u ng=1
Xq6n refd q5 vss vss sg13_lv_nmos w=4u l=0.13u ng=2
Xq6p refd q5 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
* ---- divider reset retiming: a flip-flop on r's falling edge (ra, rb_) and a latch transparent while r
* is high (rc): div_rstb = NOT(div_rst as it stood when r last fell), changing only after r rises ----
Xra div_rst r rb dra vdd vss plat
Xrb dra rb r drb vdd vss plat
Xrc drb r rb dr1 vdd vss plat wo=0.5
Xr2n dr2 dr1 vss vss sg13_lv_nmos w=0.5u l=0.13u
Xr2p dr2 dr1 vdd vdd sg13_lv_pmos w=1u l=0.13u
* the release's delay: two dstages of fan-out 1.6 (96.6 ps at typical), then the output inverter
Xr4 dr2 dr3 vdd vss dstage fw=1.6
Xr5 dr3 dr4 vdd vss dstage fw=1.6
Xr3n div_rstb dr4 vss vss sg13_lv_nmos w=1u l=0.13u
Xr3p div_rstb dr4 vdd vdd sg13_lv_pmos w=2u l=0.13u
* ---- kick: its own input inverter from ref (kr1), a passive delay (an RC into an inverter: kr, then
* krb), kick_en through a flip-flop on kr's falling edge (lc, ld), and a second delay-and-AND:
* kick = NOR(xc, xd) ----
Xki1n kr1 ref vss vss sg13_lv_nmos w=2u l=0.13u ng=1
Xki1p kr1 ref vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
Xker kr1 kq vss rppd w=0.5u l=7.05u b=0
Xkec kq vss cap_cmim w=2u l=2u
Xke2n kr kq vss vss sg13_lv_nmos w=4u l=0.13u ng=2
Xke2p kr kq vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
Xke3n krb kr vss vss sg13_lv_nmos w=4u l=0.13u ng=2
Xke3p krb kr vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
Xlc kick_en kr krb kenb vdd vss plat
Xld kenb krb kr kenl vdd vss plat
* the hold: ken = kenl OR inj_hold (a NOR2 and an inverter; ken is static through each kick)
Xhk1p ekh kenl vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
Xhk2p kno inj_hold ekh vdd sg13_lv_pmos w=4u l=0.13u ng=2
Xhk1n kno kenl vss vss sg13_lv_nmos w=1u l=0.13u
Xhk2n kno inj_hold vss vss sg13_lv_nmos w=1u l=0.13u
Xhkin ken kno vss vss sg13_lv_nmos w=2u l=0.13u
Xhkip ken kno vdd vdd sg13_lv_pmos w=4u l=0.13u
* path C: xc = NOT(kr AND ken), the NAND2 itself
Xh1n xc kr ks vss sg13_lv_nmos w=16u l=0.13u ng=8
Xh2n ks ken vss vss sg13_lv_nmos w=16u l=0.13u ng=8
Xh1p xc kr vdd vdd sg13_lv_pmos w=10u l=0.13u ng=5
Xh2p xc ken vdd vdd sg13_lv_pmos w=10u l=0.13u ng=5
* path D: xd = kr delayed: krb through an RC and one inverter
Xrk krb kd0 vss rppd w=0.5u l=1.6u b=0
Xck kd0 vss cap_cmim w=2.5u l=2.5u
Xm1n xd kd0 vss vss sg13_lv_nmos w=6u l=0.13u ng=3
Xm1p xd kd0 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6
* output stage: kick = NOR(xc, xd)
Xktp kt xd vdd vdd sg13_lv_pmos w=56u l=0.13u ng=28
Xkbp kick xc kt vdd sg13_lv_pmos w=56u l=0.13u ng=28
Xkan kick xc vss vss sg13_lv_nmos w=14u l=0.13u ng=7
Xkbn kick xd vss vss sg13_lv_nmos w=14u l=0.13u ng=7
* ---- estimated wire loads (0.1 fF/um) ----
Xw1 r  vss cap_cmim w=1.103u l=1.103u
Xw2 na vss cap_cmim w=0.765u l=0.765u
Xw3 xa vss cap_cmim w=1.362u l=1.362u
Xw4 xb vss cap_cmim w=1.362u l=1.362u
Xw5 nd vss cap_cmim w=0.765u l=0.765u
Xw6 kr vss cap_cmim w=0.765u l=0.765u
Xw7 xc vss cap_cmim w=1.362u l=1.362u
Xw8 xd vss cap_cmim w=1.362u l=1.362u
.ends pulse_gen
