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

## noise_amp_network, redrawn for the mute at the mirror side

The second drawing follows the schematic with the mute switches between np/nn and the coupling
plates. Figures from simulation name `signoff sim` on a copy of signoff/trng.toml or
benches/blocks.toml that lists only this cell as drawn, so the other cells run as schematics.

- **Units lost at the origin.** With the box at the origin before each `gencell`, 8 of the 32
  coupling units were missing from the GDS. Each device is now generated away from the drawing and
  then moved into place.
- **Via4 too small to be written.** A via4 painted at its 0.8 um cut size produced no cut in the
  GDS, because Magic's via4 contact includes its metal4 enclosure and is cut only from 1.18 um up.
  LVS found every unit isolated. The contact is painted 1.2 um square.
- **No via on a top plate.** The generator's top plate is one mimcap contact, so a via4 placed on it
  overlaps that contact (Magic: "Can't overlap those layers"). Connections reach the plates by
  metal4 straps and tabs, and via4 lands only outside the plates.
- **Checkerboard coupling.** The first array was a checkerboard with metal5 tracks over each column.
  Every track crossed plates of the other side, which put 239 fF between gatedp and gatedn and
  117 to 134 fF from each coupling node to the other side's plates. The closed-loop band fell to
  7.4 MHz against 10.9 MHz on the schematic (amp_gain, tt), and it came back to 11.0 MHz with those
  capacitors taken out of the netlist. The array now interleaves the sides by column (p n n p |
  n p p n), each column with one bottom-plate sheet and one top-plate strap and lanes under the
  array, so no route passes over a plate. gatedp to gatedn was then 18 fF and the band 11.8 MHz
  (amp_gain, tt, 29e8399).
- **Feedback heads side by side.** In the bank of 0.83 um pitch the contact heads of the two
  feedback chains stand side by side, and every internal node had 1.06 fF to its neighbour of the
  other chain. The differential margin at ff_hot was 64.9 degrees, and 53.7 with mute high, under
  the 55 degree row (loop, ff_hot, 29e8399). Without the bank's internal-node capacitors in the
  netlist it was 82.8 and 74.4 degrees. The generator takes a res_spacing, and the segments are now
  0.98 um apart: 0.71 fF between the chains and 72.1 and 61.7 degrees (b109bf3).
- **Body on the gate strap.** The n-side precharge PMOS is flipped, so its ring contacts asked for on
  the left came out on the outer side, where the gate strap runs, and shorted xn to rstb. Both
  sides now ask for the right-hand ring contacts, which the flip puts on the inner side.
- **Driver shorts.** The via of rst on the inverter's gate tie overlapped the rstb strap of the
  same column, and a ground strap on metal3 crossed the outp via stack at the head of the sense
  bank. rstb runs in its own column and the ground strap passes below the head. The first ring
  ground on metal2 crossed the metal2 lanes of xp and xn and shorted them to vss; it runs on metal3.
- **Series resistors of 1 um.** rsp and rsn are 1 um wide, which no generator draws. They are
  painted as poly resistor bars with contacts and a tap ring at the generator's spacings, and Magic
  extracts them as res_high_po of w 1. The ring first lacked local interconnect at its corners
  (li.5) and is now covered along its whole length.
- **MIM spacing (capm.11).** The output via stacks beside the feedback capacitors stood 1.0 um from
  their capm, under the 1.34 um that Magic asks for unrelated metal3. The stacks are 2 um away.
- **Shield layer.** Under the checkerboard a metal1 shield gave 561 fF from each coupling node to
  ground. Under the column array the shield is poly, contacted along both edges and tied to the
  ground ring, and gives 297 fF.
