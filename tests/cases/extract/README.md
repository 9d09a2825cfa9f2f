# Join fixtures

- `probe_nocoil.spice`: the netlist `signoff extract` wrote for a probe cell drawn with the kit's PCells (a
  varactor nmos and two MIMs in series under `xcore_i`, MIMs between QP/QN, EI/EQ and VDD/GND, a tail nmos),
  from the schematic `probe_nocoil_schematic.spice`. Unedited. The schematic's quoted rfmode='1' did not
  reach it; ports keep their case, inner nets come out in lower case (ei, tail, xcore_i_m), and the ng=2
  varactor comes out as two one-finger devices.
- `probe_deck.cir`: hand-made in the style of the kit deck's netlist of a probe with coils, with three
  inductor3 devices on the probe's nets among other devices.
