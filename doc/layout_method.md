# How the cells are laid out

The library's plan ("hop: a dual-supply clock-crossing cell library for SG13G2", section "Sources and flow") drew each cell from a stick diagram with "a column for each poly track at the 0.48 um site pitch", whose entries name devices, contacts, straps and gaps, and a generator that places the kit's SG13_dev PCells and draws poly, contacts and Metal1/Metal2 straps on the tracks. Building it showed that this cannot work as written, and the method was changed as follows.

1. Columns. In SG13G2 a contact needs 0.11 um to a gate (Cnt.f) and is 0.16 um wide, so a contacted poly pitch is 0.51 um, not 0.48 um. The stick's columns now alternate between contact columns and gate columns, and the generator places them at the least legal distance: 0.19 um plus half the gate length from a contact to a gate, 0.03 um more for a finger under 0.30 um wide (the PCell draws it as a dogbone), and 0.51 um across an empty gate column. A cell's width is then rounded up to whole sites and the columns are centred.
2. One PCell per finger. Every finger is placed as its own SG13_dev PCell with ng = 1. Where fingers of different length or dogbone shape share a column, the narrower ones get their contacts moved out to the column (the diffusion is extended and the contacts redrawn). Devices of unequal width that share a contact get one column of contacts over their common height and the wider diffusion cut back 0.07 um from the other gate (Gat.d). LVS sees the fingers of one device as parallel devices, which signoff merges.
3. Routing. The stick no longer has to draw the wiring. It places devices, joins gates through the gaps between bands with poly, and may add straps of its own. An in-cell router then connects every net on Metal1 and Metal2, on a grid of the stick's columns, the Metal2 tracks (x = 0.24 + 0.48 k) and fixed levels between and inside the bands. It is a negotiated-congestion router (history and present costs on contested places, rip-up and reroute of the contested nets, a fixed seed). It chooses gate contacts in the gaps or beside narrow devices, reaches rails and the VDDL strap (through Via2), and places each signal pin where its Metal1 covers a crossing of a Metal1 track and a Metal2 track. After routing, the generator fills same-net notches, grows pieces to the least metal area, and refuses the layout if any spacing, area or connection rule it knows is broken; where a notch or small piece cannot be fixed it routes again with those places priced higher.
4. Well ties and supplies. A VDD contact of a VDD pmos is drawn straight up to the VDD rail, a VDDL contact of a VDDL pmos gets a Via1/Via2 stack onto the Metal3 strap, and nmos VSS contacts are routed to the VSS rail by the router (optionally straight down on Metal1). A gate tied to a supply, such as mn2's gate on VDDL in the shifters, is routed like any other net or drawn by the stick.
5. Tap cell. Over each NWell the tap keeps only a 0.31 um pSD strip along the row edge (pSD.a), so that no two pSD bands of neighbouring rows touch at a corner alone, and cuts the rest of the band where its n+ ties sit.
6. Finger limits. A pmos contact strip must keep 0.18 um from each rail (M1.b), so a pmos finger is narrower than the template's active band. The limits are given in the row template document, section "Active bands", and the sizing search uses them.
7. Result. The first shifters came out at 18 sites (CLS) and 22 sites (CMLS), against the area goals of 12 and 14 sites. After their rework both are 10 sites wide, with six and seven devices, and each routes from scratch in about 2 s on one core.
8. Committed routes. After the review of this change, the router's result is committed with each cell as a generated file, `cells/NAME/routes.txt`, with a digest of the stick, the netlist and the generator. The build draws from it where the digest matches and routes again only where it does not, so CI does not route at all while the routes are current.
