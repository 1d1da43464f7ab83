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

## noise_amp_core, two-stage amplifier

The cell was redrawn for the two-stage schematic with the same row and track router. The rows are,
from the bottom, the MOS capacitors with the precharge tail and reset switches, the first-stage
sinks and tail, the input pair in common centroid with the common-mode and buffer pairs, the
cascodes and output drivers, the PMOS cascodes and trims, and the PMOS mirror with the interleaved
output loads. The resistors, the Miller pairs and the filter switch stand in a band on the left,
and the five 1.5 pF bypass capacitors in one row on top.

- **Series segments are not merged.** rref drawn as six straight 30 um segments was compared
  segment by segment (L=30 against 180). Every single resistor of the schematic is now one snake.
  Magic extracts a snake of nx segments of length l as nx l + 0.13 (nx - 1) - 4.16 um at w 0.35
  and nx l - 0.52 (nx - 1) - 4.16 um at w 1, so the segment lengths are 12.55, 25.41, 30.585 and
  26.015 um for rpfilter, rnfilter, rref and rcasshift, and 11.43 um for each nulling resistor.
- **Snake heads on local interconnect.** The generator leaves the two heads of a snake without
  metal1, and the first terminals were open. Contacts and metal1 are added on both heads.
- **Nulling resistor width.** The kit's generator stops at its own widths, so w 1 is drawn with
  its wmax raised to 1.
- **Cells of one name.** Units placed as mpcasn, mpcasp, mpcasp, mpcasn reused the first cell of
  each name. Repeated names now get a count.
- **Miller pair heads touching.** The two snakes were placed edge to edge, their inner heads
  touched and LVS found firstn shorted to firstp. They are 0.6 um apart.
- **Metal3 short of a plate (met3.2).** The zeron wire ended 0.24 um below the Miller capacitor's
  bottom plate. The capacitors now start at the resistors' bottom edge.
- **Lanes short of the bypass plates (met4.2).** The generator's box of a 27 um capacitor is not
  the plate, and the metal4 lanes stopped 0.2 um under the top plates, so LVS lost pbias and pcas
  there. The lanes now end 2 um into the plate row. The gaps between the bottom plates left
  notches (met3.3c), so the bottom plates are one metal3 sheet.
- **Latch-up (LU.2).** The filter switch beside the filter had no substrate tap within 15 um. A
  tap on metal1 to the vss rail is placed next to it.
- **Supply coupling.** With the first layout (73becba) the worst of 20 psrr samples fell from
  54.4 / 51.5 / 54.6 dB on the schematic to 47.3 / 42.2 / 49.7 dB at tt / ss_cold / ff_hot.
  With mismatch switched off the extracted core alone gave -62.5 dB, and removing groups of wiring
  capacitors showed two causes. The pcas, pload and ncas columns crossed the shielded input tracks
  under the metal4 plate, which put 0.1 fF more of supply on inp than on inn. Only the tail and
  sink columns may now cross them, which gave -74 dB without mismatch. The output common mode also
  followed the supply at -10.7 dB against -17.9 dB on the schematic, because pbias, which must
  follow vdd within about 1 %, ran over the NMOS rows to the filter switch, and icas and nccopyd
  ran across the PMOS row. The switch now sits beside the filter, and the reference copies at one
  end of the row, which gave -13.0 dB. Most of the remaining gap is still pbias (6.7 fF to vss,
  4.6 fF to pcas).

Figures of 378915f, with only noise_amp_core extracted (network and mirror as schematics, since
their drawn cells do not match their present schematics), from a copy of signoff/trng.toml and
benches/blocks.toml whose cell list holds noise_amp_core alone:

| figure | limit | tt | ss_cold | ff_hot | run |
|---|---|---|---|---|---|
| phase margin, differential / common mode | at least 55 deg | 94.2 / 68.9 | 105.9 / 75.2 | 80.2 / 62.2 | loop |
| the same in reset | at least 55 deg | 103.7 / 71.2 | 125.8 / 78.5 | 92.4 / 64.0 | loop |
| the same with mute high | at least 55 deg | 86.2 / 69.1 | 102.0 / 75.4 | 69.0 / 62.6 | loop |
| the same with mute high, in reset | at least 55 deg | 103.7 / 71.2 | 125.8 / 78.5 | 92.4 / 64.0 | loop |
| phase margin on the schematic, differential / common mode | | 101.4 / 72.7 | 113.7 / 79.4 | 86.9 / 65.6 | loop --schematic |
| supply rejection, worst of 20 | at least 40 dB (46 dB budget) | 47.6 | 46.4 | 47.5 | psrr --samples 20 |
| the same on the schematic | | 54.4 | 51.5 | 54.6 | psrr --samples 20 --schematic |
| closed-loop gain | at least 19 dB | 19.75 | 19.72 | 19.76 | amp_gain |
| closed-loop band | at least 8 MHz | 11.07 | 8.76 | 14.48 | amp_gain |

The psrr samples draw their mismatch per device instance, so the extracted and schematic samples
are different draws and a single sample cannot be compared across them.

| net pair | wiring (fF) | net pair | wiring (fF) |
|---|---|---|---|
| inp / inn | 12.89 / 12.07 | sinkn / sinkp | 16.30 / 20.34 |
| drainn / drainp | 26.99 / 24.64 | outn / outp | 45.92 / 44.39 |
| foldn / foldp | 40.84 / 43.20 | zeron / zerop | 10.66 / 11.27 |
| firstn / firstp | 44.67 / 45.31 | cmsrcr / cmsrcs | 10.40 / 10.46 |

The cell is 15,926 um2 with 1,659 fF of wiring (`signoff run signoff/noise_amp.toml --only
drc,lvs,pex`), and passes DRC in both decks and LVS with 66 devices.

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

## noise_mirror, reset ladder and servo-held bank

The cell was redrawn for the schematic of 91d2d37. The two sides are mirror images about the
middle of the cell, and each is built as five bands, a channel of metal3 tracks with a row of
devices under it and one over it:

| band | row under the channel | row over the channel |
|---|---|---|
| 1 | mirror row (reference between the copies, two dummies at each end), output and reference cascodes, replica-gate switches, bank join | pin switches and hold dummy, pin bypass, cascode-gate resistor, link switches and bypass, follower switches |
| 2 | precharge follower | servo, its two capacitors, converter and sense load |
| 3 | first half of the bank | second half of the bank |
| 4 | bank cascodes, cascode-gate switch | replica, master and bank-gate diode with their cascodes |
| 5 | the 33 copies of R_n, the replica's and the master's in the middle | |

The shift resistor lies on its side under the mirror row in the vf well, and the two R_n of the
outputs stand in one common-centroid row between the sides. Reset logic, joins, ladder units and
filter resistors sit under the filter's channel, with the filter capacitors on top as before.
Nets that several bands share rise on metal4 between the sides or just inside each side's inner
edge.

- **Generator sizes rounded down (nwell.2a, m2.2).** `gen` divided two integers, so every
  bounding box was floored to whole microns and neighbours were placed up to 0.9 um closer than
  the 2 um gap. The script of the earlier cell had the same division. Sizes are divided as
  doubles.
- **Untapped well (Magic nwell.4).** The well under the shift resistor reached the mirror row's
  tap ring only through a bridge 100 um from its far end, beyond the area in which Magic looks for
  a tap. Three taps along the well's bottom are tied to the ring by a metal1 bus.
- **Drops of two rows on one track (m2.2, via2.2).** The vf track was shared by the rows above and
  below its channel, and drops from the two rows landed 0.005 um apart. Each row has its own
  tracks, joined at the inner edge.
- **Pads of a shorted device (m2.2).** The hold dummy has hold on every strip, and its via2 pads
  lay 0.11 um apart on one track. Strips of one net are merged by a metal2 bar.
- **Supply coupling onto the cascode gate and the pin.** With the first layout (6d4ed0a, run with
  the cascode-gate switch already moved to the start of its row, uncommitted) the mirror path of
  the supply rejection fell from 67.5 dB to 48.5 dB, worst of 20 samples at tt
  (`signoff sim benches/blocks.toml psrr_split --samples 20`, schematic against a copy with the
  mirror extracted). Without mismatch the common mode of np and nn followed the supply at
  -62.5 dB against -78.2 dB on the schematic, because cg and the pin no longer followed vf
  (-52.8 and -61.0 dB of difference against -89.1 and -86.8 dB). Removing groups of extracted
  capacitors from a copy of that deck showed the aggressors. cg ran about 100 um beside fcas,
  which sits at vdd outside reset (8.9 fF), its riser crossed the supply tracks of bands 2 to 4,
  and the
  follower's output, which floats at about -9 dB of the supply outside reset on the schematic
  too, reached cg and hold through the transmission gates. The cascode-gate switch now stands
  among the risers, cg rises innermost and ends on a short track behind a shield, vdd, power and
  supply enter bands 2 and 3 beside the rows so that the cg riser crosses only quiet tracks, and
  the pin, hold and cg tracks lie next to their row behind a shield (5f2897e). This gave
  -66.4 dB. A single lateb riser between the sides then coupled 1.25 fF onto one side's cg riser
  8 um away, so the risers between the sides are drawn in mirrored pairs (430553c).
- **Follower output (open).** The transmission gates' own source and drain metal still couple the
  floating follower output onto hold and cg by 1.7 and 2.0 fF a side. Removing only those
  capacitors takes the common mode of np from -66.4 to -74.6 dB. A keeper that holds the follower
  output at vf outside reset would remove the aggressor, which is a change to the schematic.
- **Resistor model of the extraction.** Magic writes every resistor as
  sky130_fd_pr__res_high_po_0p35, whose model has neither a temperature coefficient nor a process
  corner, so the extracted netlists keep their resistors near the typical value at ss_cold and
  ff_hot. The mirror's current then differs from the schematic's by -6.5 % at ss_cold and +4.0 %
  at ff_hot, and so does the np density. The figures below give the density both ways.

Figures of 430553c. The extracted columns simulate the mirror extracted and every other cell as
its schematic, from copies of signoff/trng.toml and benches/blocks.toml under build/ whose cell
list holds noise_mirror alone (`signoff sim COPY BENCH --corner C`); the density comes from
`signoff sim signoff/noise_mirror.toml mirror_density`, and the last density column from a copy
whose extracted netlist has its resistors written as the schematic's model. The psrr samples draw
their mismatch per device instance, so the extracted and schematic samples are different draws.

| figure | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| np density at 1 MHz, schematic | at least 225 nV/rtHz | 242.8 | 273.3 | 228.5 |
| the same, extracted | | 242.0 | 254.6 | 236.6 |
| the same, extracted with the schematic's resistor model | | 242.0 | 272.6 | 227.5 |
| supply rejection, worst of 20, schematic | at least 40 dB | 54.4 | 51.5 | 54.6 |
| the same, mirror extracted | | 53.1 | 45.6 | 49.8 |
| the same, first layout (variant of 6d4ed0a) | | 47.1 | 46.7 | 45.4 |
| the same, mirror and noise_amp_core extracted | | 44.3 | 40.3 | 43.9 |
| mirror path alone, worst of 20, schematic / extracted (psrr_split) | | 67.5 / 53.5 | | |

The psrr rows at ss_cold and ff_hot came out the same, sample by sample, with the resistors in
either model. The startup bench at tt (`signoff sim ... startup --corner tt`) does not settle
within its run on the schematic or extracted (settle_us 7). With the mirror extracted the pin
settles 2.68 us after the ramp against 0.88 us on the schematic, with 1.29 mV of error at release
against 0.33 mV, and np is 66.3 mV from its level at release against 65.7 mV.

| net pair | wiring (fF) | net pair | wiring (fF) |
|---|---|---|---|
| np / nn | 23.13 / 23.09 | cg, a / b | 67.34 / 67.33 |
| ib_a / ib_b | 50.45 / 50.45 | hold, a / b | 64.26 / 64.25 |
| gate, a / b | 25.11 / 25.11 | cglink, a / b | 7.05 / 7.05 |
| rdrain, a / b | 12.45 / 12.45 | repgate, a / b | 44.67 / 44.67 |
| drain, a / b | 76.15 / 76.15 | fout, a / b | 141.65 / 141.65 |

The cell is 175,615 um2 with 9,981 fF of wiring (`signoff run signoff/noise_mirror.toml --only
drc,lvs,pex`), and passes DRC in both decks and LVS.

## noise_amp_network, redrawn for the shunt mute

The third drawing follows the schematic of 193c356, in which the coupling capacitors sit on np and
nn again and the mute is a PMOS shunt across the nine feedback segments next to each output, with
a 65 fF lead capacitor across the segment next to each input. The coupling array, the resistor
banks and the filtered rail are kept. The spine between the two halves of the array is 28 um
wider, and each side's shunt and lead capacitor stand in it beside the head of the feedback bank,
the p side on the left and the n side mirrored. The tap of each chain (fbp9, fbn9) lies at the
tail of the bank, one segment from the input, and comes down over the bank on metal4. Each output
crosses the spine to the opposite shunt, and the gate line pass rises on metal4 at the outer edge
of the spine, away from the summing nodes. The rail switch and its inverter on vdd stand left of
the switch drivers. Figures from simulation name `signoff sim` on copies of signoff/trng.toml and
benches/blocks.toml that list only this cell as drawn, so the other cells run as schematics.

- **Feedback capacitor plate.** cfbp and cfbn shrank from 3.2 to 2.8 um, so the metal3 strip that
  takes the summing node no longer reached the bottom plate. The strip starts inside the plate.
- **Old size of ccmg.** LVS first failed on ccmg, still drawn 11 um square against 12 um in the
  schematic.
- **Gate strap of the shunt (met1.2).** The strap that joins the gate contacts of both ends ran
  0.125 um from the via pad on the outer strip. It is 0.24 um wide and 0.025 um further out.
- **Notches at wire corners (met3.1, met4.1).** Wires that met at their centre lines left a step
  narrower than the minimum width at the corner. Each wire runs half its width past the corner.
- **Supply coupling through unbalanced wiring.** The first drawing (uncommitted) matched LVS and
  kept every margin, but without mismatch (`psrr --samples 0`) it gave 56.6, 52.5 dB at tt and
  ss_cold against 120.3 and 119.9 dB on the schematic, and the worst of 20 samples at tt rose no
  higher than about 58 dB where the schematic reached 72 dB. Setting the wiring capacitors of one
  group of nets to the mean of each pair and its mirror in copies of the merged netlist showed
  that all of it was wiring imbalance (107.6 dB with every pair averaged) and that it came in
  through the common-mode ripple of the outputs and inputs, not from a supply net. The lanes of
  the p side ran nearer the array along its whole width, so np and xp had 4.4 and 1.2 fF less to
  ground than nn and xn. outp crossed the spine 2 um above the p lanes, with 0.38 fF onto np and
  0.10 fF from outn onto nn, and the output leads and the drops to the lower routing were unalike.
  The lanes now change tracks at a twist in the middle of the spine, both leads and both drops
  have the same shape, and a grounded metal4 strip between the lanes and the outputs takes the
  rest. The steps gave 72.1 / 68.3 dB at tt / ss_cold with the twist 2 um right of the centre and
  equal leads, 75.5 / 71.7 dB with the shield added and the twist at 4.4 um, and 84.0 / 80.4 dB
  with the twist at the centre, where the lanes are alike in length (b42a55e, 89.9 dB at ff_hot).

Figures of b42a55e, network extracted and every other cell as its schematic. The schematic
columns come from the same copies with `--schematic`. The psrr samples draw their mismatch per
device instance, so the extracted and schematic samples of the network's devices are different
draws.

| figure | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| phase margin, differential / common mode (loop) | at least 55 deg | 99.8 / 71.5 | 122.6 / 78.2 | 81.1 / 63.8 |
| the same in reset | at least 55 deg | 102.5 / 71.8 | 123.9 / 79.7 | 92.2 / 65.4 |
| the same with mute high | at least 55 deg | 95.8 / 83.9 | 92.8 / 93.2 | 80.2 / 77.1 |
| the same with mute high, in reset | at least 55 deg | 102.5 / 71.8 | 123.9 / 79.7 | 92.2 / 65.4 |
| the same on the schematic | | 97.6 / 74.0 | 109.2 / 79.8 | 85.8 / 67.6 |
| the same on the schematic, mute high | | 83.4 / 79.0 | 89.4 / 90.5 | 69.5 / 70.0 |
| supply rejection, worst of 20 (psrr --samples 20) | at least 40 dB | 51.3 | 33.8 | 53.0 |
| the same on the schematic | | 50.9 | 33.1 | 53.5 |
| supply rejection without mismatch (psrr --samples 0) | | 84.0 | 80.4 | 89.9 |
| the same on the schematic | | 120.3 | 119.9 | 118.1 |
| closed-loop gain, mute low (amp_gain) | at least 19 dB | 19.83 | 19.83 | 19.83 |
| the same on the schematic | | 19.80 | 19.78 | 19.81 |
| closed-loop band (amp_gain) | at least 8 MHz | 10.24 | 8.71 | 12.15 |
| the same on the schematic | | 10.32 | 8.46 | 13.04 |

The worst sample at ss_cold (sample 9) is as low on the schematic as extracted. The psrr_split
bench on the schematic (`signoff sim benches/blocks.toml psrr_split --corner ss_cold --samples 20
--schematic`) puts it on the amplifier's own supply, 32.9 dB against 66.4 dB through the mirror
and 75.8 dB through the bias, so the row is not met at ss_cold whatever the layout does.

| net pair | wiring (fF) | net pair | wiring (fF) |
|---|---|---|---|
| np / nn | 1159.63 / 1160.43 | outp / outn | 43.76 / 40.46 |
| xp / xn | 1464.80 / 1465.33 | ap / an | 1.16 / 1.16 |
| inp / inn | 14.55 / 14.51 | fbp9 / fbn9 | 16.60 / 16.58 |
| inner nodes of Rf, p / n | 1.611 to 1.621 / 1.603 to 1.618 | inner nodes of the sense chains, p / n | 1.833 to 1.842 / 1.837 to 1.841 |

np and nn include 1097 fF each to their own coupling node, in parallel with the array, and xp and
xn 299 fF each to ground, most of it to the shield. pass couples 0.017 fF onto each of inp and
inn, 0.49 fF onto each of np and nn, 0.55 fF onto each of fbp9 and fbn9, and 1.10 fF onto each of
xp and xn. The outputs differ by 3.3 fF, most of it in the long output lines to
the sense bank that were kept from the previous drawing (outp to vss 21.4 fF, outn 18.6 fF).

The cell is 61,977 um2 with 3,321 fF of wiring (`signoff run signoff/noise_amp.toml --only
drc,lvs,pex`), and passes DRC in both decks and LVS with 103 devices and 14 ports. Both planted
faults of the cell were caught by `signoff run` on a copy of signoff/noise_amp.toml in which
noise_amp_core has no layout, because its present drawing lacks the mute port: dropped_coupling_unit
by LVS, and mute_switch_swapped by closed_loop_gain_db at -0.07, 0.36 and -0.13 dB at tt, ss_cold
and ff_hot. On signoff/noise_amp.toml itself the first is caught and the second cannot run until
noise_amp_core matches, since the row then fails without the fault too.

## noise_mirror, port reset from the own node

The cell was redrawn for the schematic of 58c558e, in which each port leaves the mirror's own
node in reset and follows it through a buffer, and a load in each side copies the own node's
level onto the reset ladder. The supply filter, the mirror row with the shift resistor under it,
the R_n row between the sides, the band 1 upper row and the precharge follower are kept from the
previous drawing. The two sides are mirror images about the middle of the cell:

| band | row under the channel | row over the channel |
|---|---|---|
| 1 | port switches (mboutsw, mjoin, mbinsw), cascodes, mirror row | follower input switches, cascode-gate resistor, link switches and bypass, follower switches, pin switches and hold dummy, pin bypass |
| 2 | precharge follower | the seventeen rlevel units and rldtail in one stack, ladder-load amplifier and pass devices |
| 3 | port buffer tail, PMOS mirror and source | port buffer pair, NMOS mirror and sink, mbinoff |

The follower output has its own track over the band 1 upper row. The join gate resistor (rlink1
to rlink4) lies between bands 1 and 2, two segments over each side, with its ends and mlinkoff
beside the middle. The bufpower inverter sits in the reset-logic row, and each half of the reset
ladder has sixteen units.

- **Short of vf to vss (LVS).** With three more devices at the start of the reset-logic row's
  right half, the drops of the vf join reached x = 83.2 um, where the filter column's vss bus comes
  down to the channel. The three devices moved to the left half.
- **Follower power open (LVS).** The band 2 power track was drawn only over the follower's switch
  and missed its riser. It now reaches the riser.
- **Pin settling at start-up.** With the first layout (c38be66) the pin was 8.64 mV from its
  level at release against 2.54 mV on the schematic and took 5.15 us against 1.36 us to settle,
  and np was 5.08 mV off against 1.60 mV (startup bench, tt, mirror extracted). In reset the
  mirror's output current feeds the ladder load seventeen times over, so vf and the pin settle
  together. Scratch copies of the deck with groups of extracted capacitors removed showed that the
  wiring of the control nets (rst, rstb, late, lateb, bufpower) held most of the difference. The
  reset-logic channel drew every track across the full 500 um of the cell (rst 309 fF, lateb
  306 fF, bufpower 225 fF). Only vss, vmid and vf, which the filter columns use, now span the
  cell, and the other tracks end at their last connection (rst 238 fF, lateb 207 fF, bufpower
  138 fF). A vf shield in place of vss beside the pin tracks, with the follower input switches
  moved to the inner end (ib to vss from 14.2 to 6.8 fF, fin to vss from 22.4 to 6.8 fF), had given
  only 7.38 mV before that. The final cell gives 4.56 mV, 2.64 us and 2.85 mV. The rest is open.
  Most of it is a drop of the pin at release (0.7594 to 0.7573 V from 2.59 to 2.70 us at tt, where
  the deck with no wiring in the mirror rises from 0.7614 to 0.7641 V). rst couples 1.66 fF onto the
  pin and rstb 1.43 fF, and removing only the first from the netlist gives 0.7604 V after release,
  only the second 0.7555 V, and both 0.7586 V, so the two kicks must balance. The follower still
  tracks the pin for a few ns after release, so a kick on the pin at that moment is kept on hold,
  which would also explain why the release step follows the timing of power (below).
- **Late join.** The join gate reaches vf through 1 Mohm, and the first layout carried 180 fF on
  it, mostly in the full-width track and the risers from the top channel. At ss_cold the joins then
  passed 0.7 V 79 ns after release against 14 ns on the schematic, while np floated after the
  amplifier's precharge had lifted it by 0.3 V. The gate resistor and mlinkoff now sit between
  bands 1 and 2 with risers of about 10 um to the joins, which left 38 fF and 46 ns (2d1e59f).
- **Gate resistor over one side.** The first place of the gate resistor between the bands had all
  four segments over the left side. It is now split, two segments over each side.
- **Follower output.** Outside reset the follower output floats and follows the supply, and the
  first drawing coupled it 1.90 fF onto cg and 1.74 fF onto hold in each side. Without mismatch
  the common mode of np then followed the mirror's supply at -69.7 dB against -77.7 dB on the
  schematic at 2 MHz (psrr_split deck, tt), and removing only those two capacitors from the netlist
  gave -77.0 dB. Part of it was the output's drops from the transmission gates, which crossed the
  cg, pin and hold tracks, so those strips now rise to a track over the row. That left 1.51 and
  1.03 fF and -71.7 dB. The rest is inside the transmission gates, where the output strip lies
  beside the cg or hold strip, so a keeper on the follower output, a change to the schematic, is
  still the fix.
- **Follower power timing (open).** Over the 20 release samples at tt (b7163ff) the step with the
  wiring is 1.18 times the step of the same draw with all wiring removed from the mirror's netlist
  (correlation 0.997). The largest, sample 11, gives 11.60 mV with the wiring, 9.97 mV with none,
  and 9.86 mV with only the wiring of power removed. power rises through a weak pull-up
  (mpowerp, l = 4) and carries 41 fF of wiring in its track in the top channel and its two risers
  to band 2, so the followers let go of hold and cg later after release. A power track between
  quiet nets and risers 0.3 um wide (b88c22a) gave 11.62 mV, since the total stayed at 41 fF. The
  power and late inverters moved under band 2 between the sides gave 46 fF, because power then runs
  along band 2 from one follower switch to the other, about 65 um, so that drawing was not kept. The
  timing could instead be set in the schematic, for example by a stronger pull-up, so that the
  wiring matters less.
- **Density and merged fingers.** signoff/noise_mirror.toml simulates Magic's netlist with every
  finger a device. Its mirror current at ss_cold and ff_hot differs from the schematic's by -6.5 %
  and +4.0 %, and so does the np density, while the netlist with the fingers merged, which the
  benches of signoff/trng.toml use, draws the schematic's current. Rewriting the resistors of the
  unmerged netlist as the schematic's model left the figures unchanged (8.352 uA at ss_cold,
  236.7 nV/rtHz at ff_hot), so the difference comes from the split fingers and not from the
  resistor model that the section above names.

Figures of b88c22a. The extracted columns simulate the mirror extracted (fingers merged) and every
other cell as its schematic, from copies of signoff/trng.toml and benches/blocks.toml under build/
whose cell list holds noise_mirror alone (`signoff sim COPY BENCH --corner C`). The first density
row comes from `signoff sim signoff/noise_mirror.toml mirror_density`, the second from the same
deck in ngspice with the merged netlist. Mismatch is drawn per device instance, so the samples of
the extracted cell and those of the schematic are different draws, and even the amplifier's own
path changes with them (its worst psrr_split sample at tt is 52.7 dB with the mirror extracted and
51.3 dB on the schematic, for the same amplifier schematic). The second seed is `--seed 2`.

| figure | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| np density at 1 MHz, Magic's netlist | at least 225 nV/rtHz | 242.0 | 254.6 | 236.7 |
| the same, fingers merged | | 242.0 | 272.7 | 227.5 |
| the same, schematic | | 242.8 | 273.3 | 228.6 |
| supply rejection, worst of 20, mirror extracted | at least 40 dB | 50.0 | 25.9 | 50.7 |
| the same, second seed | | | 49.2 | |
| the same, schematic | | 50.9 | 33.1 | 53.5 |
| mirror path alone, worst of 20 (psrr_split), extracted / schematic | | 57.5 / 66.5 | | |
| np common mode from the mirror's supply at 2 MHz, no mismatch, extracted / schematic | | -71.7 / -77.7 dB | | |
| settle_us, extracted / schematic | at most 2.0 us | 1.87 / 1.87 | 6.47 / 3.47 | |
| release step over the output noise rms, worst of 20, extracted / schematic | at most 1 | 1.24 / 0.47 | | |
| the same, second seed | | 0.54 / 0.56 | | |
| phase margin, differential / common mode, extracted | at least 55 deg | 98.0 / 74.1 | 110.6 / 80.0 | 85.8 / 67.7 |
| the same, schematic | | 97.6 / 74.0 | 109.2 / 79.8 | 85.8 / 67.6 |
| the same with mute high, extracted | | 84.4 / 79.3 | 92.2 / 90.8 | 70.2 / 70.4 |
| the same with mute high, schematic | | 83.4 / 79.0 | 89.4 / 90.5 | 69.5 / 70.0 |
| the same in reset (also with mute high), extracted | | 108.3 / 74.6 | 131.0 / 81.4 | 97.5 / 68.1 |
| the same in reset (also with mute high), schematic | | 108.3 / 74.3 | 131.3 / 81.2 | 97.5 / 68.0 |
| closed-loop gain (amp_gain, which has no mirror) | at least 19 dB | 19.80 | 19.78 | 19.81 |

The release row is missed by one sample of the first seed with the mirror extracted. That sample
still gives 9.97 mV against 10.0 mV of output noise with no wiring in the mirror, so most of its
step belongs to the draw, and the wiring adds the factor of 1.18 above. The step spreads wider with
the extracted netlist in both seeds (sigma of 4.7 and 3.7 mV against 2.9 and 2.6 mV). The supply
rejection sample at ss_cold that gives 25.9 dB gives 25.8 dB with no wiring in the mirror, so it
too belongs to the draw.

The startup bench at ss_cold does not settle within 2 us with the mirror extracted, nor on the
schematic. The amplifier's input common mode must come within 10 mV of 0.9831 V, and it stands
9.7 mV low 0.4 us after release on the schematic but 13.2 mV low with the mirror extracted (layout
of 2d1e59f), since np floats longer before the joins close.

| net pair | wiring (fF) | net pair | wiring (fF) |
|---|---|---|---|
| np / nn | 9.83 / 9.83 | own, a / b | 29.23 / 29.19 |
| ib_a / ib_b | 40.32 / 40.32 | gate, a / b | 23.34 / 23.34 |
| cg, a / b | 53.73 / 53.73 | drain, a / b | 88.12 / 88.12 |
| rdrain, a / b | 13.66 / 13.66 | hold, a / b | 57.20 / 57.20 |
| cglink, a / b | 9.48 / 9.48 | fin, a / b | 37.33 / 37.35 |
| follow, a / b | 84.63 / 84.64 | bin, a / b | 106.40 / 106.42 |
| bout, a / b | 148.94 / 148.92 | level, a / b | 27.29 / 27.29 |

The cell is 154,692 um2 with 7,024 fF of wiring (`signoff run signoff/noise_mirror.toml --only
drc,lvs,pex`), and passes DRC in both decks and LVS.

## noise_amp_core, mute compensation, bias kick and start-up

The cell was redrawn for the schematic of f6ffe67, which added the mute port, the bias kick, the
start-up without reset, the cascode of the reference copy and the compensation that switches in
with the mute. The rows, their order and the track router are kept. The rows now reach 78.5 um on
the right, where the new logic stands: the kick inverter, mkickdown and the compensation nand at
the end of na1, mstartdet, mpcstart, mnkick and mkick after the sinks in na2, mkickinvp and the
nand's pmos half after the buffer switches in pa1, and mkickdet and mstartref after the copies in
pa2. mrefcas stands beside the copy cascodes. ib rises a second time at the right for mkickdet and
mkick, and each ib track joins only the nearer of its two columns.

The compensation branches stand over the Miller pairs and are mirrored about the same axis: the
nulling resistors between dummies at the centre, the keepers over them with their rings on the
dummies' vss bar, the 12 um capacitors beside them and the switches outside, each in a well of
its own output. Each switch reaches its Miller capacitor's top plate on metal3 under the
first-stage lanes. compoff comes down at the axis from a lane over the band and feeds both sides
on one metal2 line. The filter of the pmos copies and its two reset switches moved to the right of
the bypass capacitors, fed on metal2 lines that drop to the lanes under the capacitors.

- **Names shared with the row builder.** The right edge was first held in `right`, which the row
  builder also uses, and a loop variable was named `level`, the array of track levels. The script
  stopped on Tcl errors. The names are `rightedge` and `lv`.
- **Output drops across the first-stage lanes.** The p-side switch's output first dropped to the
  Miller plate on metal4 and crossed the firstp and firstn lanes, which run right from the axis
  (the script's metal4 check stopped). Both sides drop on metal3 and meet the plate through a via3.
- **Switch gate bar.** The bar over the top gate contacts of the unflipped switch started on the
  wrong side of its centre and missed one contact, so two fingers had floating gates and LVS
  counted 31 pfets against 29. The bar's start follows the side's sign.
- **Contacts on strips 0.44 um apart (m1.2, m2.2).** Via1 pads of 0.32 um on both strips of the
  keepers and the filter switches left 0.12 um between them. These strips get pads 0.26 um wide.
- **Unused gate contacts (m1.6).** The keepers' and filter switches' unused gate pads were below
  the minimum area. They are widened away from the strips, since widening toward them left 0.06
  um to the strip ends.
- **Notch at the plate-side via (m2.2).** The via2 pad and the riser to the keeper left a 0.09 um
  notch. One metal2 rectangle covers both.
- **Gate riser on Magic's grid (met1.2).** The switch's gate riser stood exactly 0.14 um from the
  outer strip, which Magic's grid rounds below the rule. It stands 0.055 um further out.
- **Latch-up (LU.3).** The filter's pmos switch was 20 um from the nearest n-tap. A tap beside it
  is fed from the capacitors' bottom-plate sheet.
- **Snake length of rpfilter.** At 14 segments Magic's extracted length does not follow the
  formula above: 21.605 um segments gave 301.2 um and 21.52 um gave 298.8 um. 21.56 um gives
  299.4 um.
- **compoff over the band.** The compoff lane leaves the axis to the right over the band, which put
  2.22 fF from compoff on mutecp against 1.96 fF on mutecn. A stub of compoff of the same length
  runs to the left, and the two sides now differ by less than 0.02 fF.
- **Supply coupling onto pbias (open).** pbias must follow vdd, and every femtofarad from pbias to a
  quiet net lets the output common mode follow the supply more, which mismatch converts. Sample 9
  at ss_cold is the only one of the 20 under 40 dB. The first drawing (not committed) gave 35.69
  dB there, with 3.53 fF from pbias to rst because the rst line ran next to the pbias line under
  the filter. With pbias on the line furthest from rst (0.40 fF) the sample gave 37.74 dB
  (87d841a), and with the filter's well over the whole pbias line 37.89 dB (dd98dcc). In a copy of
  the sample's deck (the device order, and with it the mismatch draw, is unchanged) removing every
  wiring capacitor of the core gives 45.96 dB, and removing only the 3.9 fF from pbias to vss gives
  40.97 dB. Most of that 3.9 fF is not wiring: Magic gives the top plate of every MIM capacitor
  about 26 aF per um of perimeter to the substrate whatever lies under it (2.80 fF for a 27 um
  unit and 1.01 fF for a 10 um one, the same with a metal2 sheet under the unit and nearly the
  same with an n-well under the capacitor row), and pbias has two 27 um bypass units. The output common mode follows the supply at -15.5 dB in that
  sample against -24.1 dB without the core's wiring. The layout cannot remove this capacitance. A
  bypass of pbias without a substrate path (for example pmos gate capacitance in the n-well on
  vdd) or a larger bypass would.
- **Operating point of the psrr deck.** In sample 9 at ss_cold the deck has a second operating
  point, with the comparator's outputs swapped and 130 mV between ap and an, where the same sample
  gives 48 to 51 dB. Removing some capacitors from a copy of the deck moved the AC analysis to it,
  so only runs whose comparator state matched were compared above.

Figures of dd98dcc. The extracted columns simulate noise_amp_core extracted and every other cell as
its schematic, from copies of signoff/trng.toml and benches/blocks.toml under build/ whose cell
list holds noise_amp_core alone (`signoff sim COPY BENCH --corner C`, the loop bench with `--at
mute=0,1`, which also runs its reset rows, and the psrr bench with `--samples 20`). The schematic
rows come from `signoff sim signoff/trng.toml BENCH --corner C --schematic` on the same commit. The
psrr samples draw their mismatch per device instance, so the extracted and schematic samples are
different draws.

| figure | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| phase margin, differential / common mode | at least 55 deg | 89.3 / 69.3 | 100.2 / 75.2 | 77.9 / 62.8 |
| the same with mute high | at least 55 deg | 76.1 / 73.3 | 77.3 / 86.6 | 62.0 / 63.8 |
| the same in reset, mute low or high | at least 55 deg | 101.6 / 70.5 | 125.1 / 76.9 | 91.3 / 63.3 |
| phase margin on the schematic, differential / common mode | | 97.4 / 73.2 | 109.2 / 79.5 | 85.4 / 66.3 |
| the same with mute high | | 83.7 / 79.6 | 84.9 / 92.0 | 69.3 / 70.6 |
| the same in reset | | 108.2 / 73.5 | 134.2 / 81.0 | 97.3 / 67.1 |
| supply rejection, worst of 20 (sample) | at least 40 dB | 51.8 (4) | 37.9 (9), unmet | 53.4 (4) |
| the same on the schematic | | 58.2 (1) | 44.1 (9) | 55.8 (9) |
| closed-loop gain, band (amp_gain) | at least 19 dB | 19.80 dB, 10.49 MHz | | |
| the same on the schematic | | 19.80 dB, 10.32 MHz | | |

| net pair | wiring (fF) | net pair | wiring (fF) |
|---|---|---|---|
| inp / inn | 12.89 / 12.06 | sinkn / sinkp | 16.34 / 20.39 |
| drainn / drainp | 26.99 / 24.64 | outn / outp | 57.24 / 55.57 |
| foldn / foldp | 40.72 / 43.04 | zeron / zerop | 10.68 / 10.84 |
| firstn / firstp | 46.96 / 48.09 | cmsrcr / cmsrcs | 10.35 / 10.50 |
| mutecn / mutecp | 22.16 / 22.34 | nullcn / nullcp | 21.17 / 21.35 |

The cell is 20,485 um2 with 2,440 fF of wiring (`signoff run signoff/noise_amp.toml --only
drc,lvs,pex`), of which 470 fF lies between vdd and vss in the n-well under the bypass
capacitors. It passes DRC in both decks and LVS with 89 devices and 11 ports.
