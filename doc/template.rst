Template
========

Every rodivo cell is drawn on one template, whose numbers live in ``rodivo/template.py``.
The generators, the site LEF and this page take them from there.
The kit's rule values in that module are read from the PDKMaster technology of
c4m-pdk-ihpsg13g2, apart from a few well and implant rules that the technology does not carry,
which are copied from the SG13G2 layout rules (sections 5.1, 5.8, 5.10 and 5.14).

.. image:: template_inv.png
   :alt: rodivo_inv_1 on the template
   :width: 40%

The picture shows ``rodivo_inv_1``.
It is written by ``make doc`` with ``klayout -zz -r rodivo/picture.py`` from the cell's GDS.

Row
---

============================  ====================================================
item                          value
============================  ====================================================
row height                    5.04 um (12 Metal1 pitches of 0.42 um)
site                          ``rodivo_site``, 0.48 x 5.04 um, CLASS CORE, SYMMETRY Y
cell width                    a whole number of sites
VSS rail                      Metal1, 0.80 um wide, centred on y = 0
VDD rail                      Metal1, 0.80 um wide, centred on y = 5.04 um
p+ guard band                 Activ 0.30 um high centred on y = 0, pSD to 0.18 um either side
n+ guard band                 Activ 0.30 um high centred on y = 5.04 um, inside NWell
guard band contacts           one on every site, at x = 0.24 + 0.48k
NWell                         from y = 2.52 um to y = 5.43 um
NMOS band                     y = 0.48 to 1.46 um (widths up to 0.98 um)
PMOS band                     y = 3.16 to 4.56 um (widths up to 1.40 um), pSD 0.30 um beyond it
Metal1 tracks                 horizontal, y = 0.42k, k = 2 to 10 carry signals
channel tracks                k = 4 to 7, between the device bands
Metal2 tracks                 vertical, x = 0.24 + 0.48k
gate pitch                    0.51 um, with a contact column between gates
pin                           Metal1 on a track, 0.21 um high, holding a 0.29 x 0.21 um
                              Via1 landing centred on a Metal2 track
============================  ====================================================

Rows abut with alternate flips, so each rail and its guard band are shared by two rows.
With 0.80 um rails track k = 2 keeps 0.335 um from the rail, above the kit's 0.22 um spacing to wide Metal1.
The 0.80 um rails are drawn clean, so the 1.12 um fallback is not used.

The NMOS band starts 0.30 um above the p+ guard band's pSD, the kit's spacing from pSD to an NMOS gate.
The PMOS band ends 0.30 um of pSD short of the n+ guard band, less the 0.03 um spacing from pSD to N+ Activ in NWell.
The device bands stop 0.14 um short of a contact on the outer channel tracks (k = 4 and 7), so a gate can be contacted there.
Diffusion contacts stay 0.23 um clear of those tracks' wires, so a channel wire may pass over a contact column of another net.

Drawing tools
-------------

The cells are drawn with klayout.db, with every rule value taken from the PDKMaster technology.
c4m-flexcell 0.4.7 was tried on this template first, with the inverter, the and21nor and or21nand cells and the D flip-flop
checked by both of the kit's KLayout decks.
Its rail width parameter is the part of the rail inside one cell, so the template's 0.80 um rail is a value of 0.40.
At that value the transistor actives merge into flexcell's own taps and fail the contact bar and latch-up rules.
Flexcell always draws its taps inside the cell, on a pitch that is not the site grid, and has no switch to leave them out.
With the taps removed its transistors and poly run past the cell edges, into the guard bands.
Its only clean result at a 0.48 um grid is the kit's own rail setting of 1.12 um (a shared rail of 2.24 um) with its own taps,
and there the flip-flop still fails Act.c, Gat.f, Cnt.e and M1.b.
The guard bands and every cell are therefore drawn with klayout.db.

Cell structure
--------------

A cell is a row of columns at 0.255 um pitch, alternately diffusion and gate.
NMOS devices are bottom-aligned in the NMOS band and PMOS devices top-aligned in the PMOS band.
A gate column carries one poly line through both bands where the NMOS and PMOS gates share a net,
or two lines that end on poly contacts at least two tracks apart.
Drains and internal nodes reach the channel tracks on Metal1 strips over their contact columns.
Where a net must cross another net's channel wire, a Metal2 jumper between two tracks is drawn and covered by an OBS in the LEF.

Tap and end cap
---------------

``rodivo_tap_1`` is both the row's end cap and its tap cell.
Its NWell and its pSD reach 0.30 um past its left edge, so that the guard bands are enclosed where a row ends.
The kit's enclosure of an n+ tap by NWell is 0.24 um.
Pulling the bands in from the row end instead leaves notches in Activ where the gaps of two flipped rows overlap.
