Trim DAC area
=============

The DAC's budget is 12,000 um2 drawn, its decoders included. The row ``trim_dac_area``
in ``signoff/trim_dac.toml`` reads the bounding box of the drawn DAC from signoff's LVS
figure. It stood on the pending list through the first two attempts and was met by the
fourth.

Most of the area is set by the array. Each of its ten rows (eight unit rows between two
dummy rows) holds eight units, eight diode units and two dummies, all 1 x 10 um PMOS,
so a row is about 200 um long before any switch is placed, and the rows are 1.8 um tall
devices. The core (four 4 x 20 um sink devices, the cascodes and the sign switches) and
the two 3-to-7 decoders add about 3,000 um2 when packed. Ten device rows at a 3 um pitch
with no channels between them would make the array about 220 x 30 um, so the budget can
only be reached with the row lines drawn inside a hand-wired array cell.

Attempt 1: rows with routing channels
-------------------------------------

The first drawing placed every array row, the core and the decoders as rows of devices
with a routing channel between each pair of rows, and routed every net in those
channels. It measured about 34,600 um2, LVS-clean, with every row of the DAC met on its
extraction in the chain. The channels carried the supplies, the unit gate, the diode
line and the column decode lines of every row, so they were up to 14 tracks wide.

Attempt 2: metal3 straps down the array
---------------------------------------

The supplies, the unit gate, the diode line, the rows' outputs and the column decode
lines were moved onto metal3 straps that run down the array's columns, so each channel
holds only its own row's lines. The rows were drawn flush left and the jumpers kept
clear of the strap vias. This gave 249.0 x 110.8 um, 27,657 um2 (``signoff run
signoff/trim_dac.toml``, lvs figure), with the DAC's rows met in the chain: worst step
-0.173 to +0.175 LSB over the 30 samples at tt, settling 4.46, 5.10 and 3.77 us at tt,
ss and ff (``signoff run signoff/hurdl.toml`` on the extracted DAC). The channels are
still there, each about 6 um tall against the rows' 1.8 um, and the core and decoders
still take full-width rows, so the DAC stays 2.3 times its budget.

Attempt 3: a hand-wired array
-----------------------------

The array was drawn as one hand-wired cell instead of a row of the channel router. Each
band holds a row of units under a row of diode units that share their gate contacts,
with the two column switches of each unit beside it. Supply, gate, drain and column
lines run down the array on metal2 straps, and the row lines run across on metal3 and
come down on straps placed over their own row switches, in one row under the array. The
sink's long devices took two rows to stay within the array's width. This gave
153.4 x 103.5 um, 15,914 um2 (``make layout``, and the lvs figure of ``signoff run
signoff/trim_dac.toml``), LVS-clean. The array was then about 140 um wide, and the rest
of the height was the row switches, two full-width decoder rows with a 21-track channel
between them, and three core rows with their channels.

Attempt 4: decoders in pairs, one row fewer
-------------------------------------------

Each decoder PMOS was placed over the NMOS that shares its gate, with the gate and the
output joined on metal2 inside the pair and the guard rings of neighbours sharing their
walls, so no channel runs between a PMOS and an NMOS decoder row. This narrowed the
decoders from 142 to 93 um and left room for the steering devices beside them, one row
fewer. The row switches sit over the row decoder with the bias diode beside them, those
whose gates are tied to a rail grouped at the left, and the array draws its own n-well,
so the DAC is no wider than the array. This gave 139.7 x 85.3 um, 11,958 um2, within the
budget (``signoff run signoff/trim_dac.toml``, lvs figure), with zero DRC errors and an
LVS match. The array's width and the four routing channels under it (17, 10, 17 and 17
tracks) now set the area, and the margin is about one track.
