# Layout failures of the noise core

Each entry is a DRC, LVS or generator failure met while the three drawn cells were scripted, with
its cause and the fix in the Magic scripts under layout/.

## Common to the cells

- **Metal1 minimum area (met1.6).** The generator's unused gate contact (0.29 x 0.23 um) is below
  0.083 um2. The scripts widen it.
- **Per-finger width.** The generator's `w` is the width of one finger, so `w 8 nf 2` draws 16 um.
  The scripts pass the schematic's width divided by nf.
- **Labels on generator shapes.** A label on a guard ring's metal is not in the top cell, and the
  port is reported unlabelled. Metal1 of the top cell is painted under every port label.
- **Stale GDS.** A script that stops on a Tcl error left the previous GDS in place, which the
  Makefile then accepted. The rule now deletes the GDS before Magic runs.

## noise_amp_core

- **Integer division in Tcl.** Integer lengths (1, 2, 20) made `$l / 2` round to 0 and misplaced
  gate pads (met1.2). Lengths are taken as doubles.
- **Merged dummy fingers.** Two tied dummy fingers joined into one strip left the second gate
  floating, and LVS found single-gate nets. Tied fingers are never merged.
- **Tail finger indices.** bufgate was set on 16 fingers a side instead of 8, which moved tail
  fingers onto bufgate. The indices were corrected.
- **Via sizes (via.5a, via2.4a, met3.4).** A 0.26 um via1 on a 0.23 um strip and a via2 stacked on a
  via1 of another size failed. Pads of 0.32 um under via1 and 0.28 um via2 on 0.4 um pads are used.
- **Snake length of rref.** Magic's extracted length of a snake is not segments times l, and LVS
  failed the 1 % match. The segment length is 7.55 um.
- **MIM spacing (capm.11, capm.2b).** Other metal3 must stay 1.34 um from capm and 1.2 um from the
  bottom plate. The vref and cmtail columns were moved.

## noise_amp_network

- **Command name clash.** A script procedure named `port` hid Magic's own command. It is named
  `pin`.
- **MIM bottom-plate strip.** Each cap_mim_m3_1 unit has a metal4 strip for its bottom plate on one
  side, and a flipped unit has it on the other. The first top-plate straps covered it and shorted
  np to xp, so LVS lost the coupling capacitors. The straps now cover only the top-plate range.
- **Metal3 minimum area (m3.6).** A via stack's metal3 pad alone is too small and is enlarged.
- **First version of the layout fault.** With the top plates joined only between units, dropping one
  unit also cut off the units below it, and LVS failed for another reason than the patch stated.
  A continuous strap per column fixed it.

## noise_mirror

- **Placement offset.** `move to` after gencell placed a guarded device 0.055 / 0.30 um from its
  bounding box, which put a gate contact on a source via and shorted rst to vss and ib_a to ib_b.
  Devices are moved relative to their bounding-box centre, and the side cell is placed with
  `getcell`.
- **Metal2 spacing (met2.2).** Both strips of a dummy unit landed on one track 0.44 um apart. Drain
  and source of a dummy are joined on metal1 with a single drop.
- **N-well spacing (nwell.2a).** Magic's bounding box of a pfet is wider than its n-well, and two
  wells of the same net still need a continuous bridge. Gaps are 2.0 um and the follower pair
  shares one well.
- **Poly resistor implant spacing (rpm.3, rpm.6, nsd.5a).** An ntap 0.27 um from a resistor's rpm
  failed. It is placed 0.87 um away.
- **Wiring on the mirror gate.** The first cut carried 141 fF of wiring on each side's gate node,
  which left the np density at ff_hot 3.7 nV/rtHz above its limit. Shorter tracks and the gate
  switches placed in the mirror row brought it to 56 fF.
