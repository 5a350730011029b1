# guardring: tap ring generator and guard-ring check

## 1. Design

The guard-ring generator draws a closed ring of tap around a box, into the cell being drawn. It places four corner pieces and four bars, all hand-drawn leaves, which abut so that the tap diffusion, the contacts and Metal1 run all the way round. The inner edge of the tap is the box given by the caller. A p+ ring is substrate tap (Magic's `psd`) and belongs on vss, because only one ground may tap the substrate. An n+ ring is n-well tap (`nsd`) in its own n-well and belongs on a supply.

The n-well of an n+ ring reaches 0.24 um past the tap on both sides (NW.e), so it intrudes 0.24 um into the box. The caller keeps the guarded devices 0.31 um from it (NW.d) and a p+ tap 0.24 um from it (NW.f). The ring test instances place the n+ tap 0.60 um outside the p+ ring for that reason, which leaves 0.36 um from the well to the p+ tap. Magic writes no nSD for either ring, because this kit draws nSD only in rhigh resistors.

Every tiler of the library draws its ring with this generator: the xpair pair, the tail mirror and the ring test instances. Each returns its rings in its result, and `layout/primitives.tcl` writes them to the instance's manifest, where the guard-ring check finds them.

## 2. Leaves

The leaves are listed below. Their contacts are inset 0.07 um across the ring (Cnt.c), and a bar's contacts stop 0.12 um short of each end so that they keep their spacing to the corner's contact.

| Leaf                        | Drawn                                                   |
|-----------------------------|---------------------------------------------------------|
| `ptapbar`, `ntapbar`        | Tap bar of a given length and width, contacted along its length, horizontal or vertical |
| `ptapcorner`, `ntapcorner`  | Square of tap, width by width, contacted               |

## 3. Parameters and result

The generator is called as `tiler::guardring BOX ?-width W? ?-type p|n? ?-net NET?` inside Magic, with the cell to draw into open. Its parameters are listed below.

| Parameter | Default           | Range            | Meaning |
|-----------|-------------------|------------------|---------|
| BOX       |                   | a non-empty box  | Inner edge of the tap, x1 y1 x2 y2 in um |
| `-width`  | 0.5               | 0.40 um or more  | Width of the tap all round |
| `-type`   | p                 | p or n           | p+ substrate tap or n+ tap in an n-well |
| `-net`    | vss (p), vdd (n)  |                  | Net the ring carries, written to the manifest |

It returns a dictionary that the calling tiler puts in its own result under `rings`. The keys are listed below.

| Key      | Meaning |
|----------|---------|
| `net`    | Net of the ring |
| `type`   | p or n |
| `width`  | Width of the tap in um |
| `outer`  | Outer box of the tap in um |
| `inner`  | Inner box of the tap in um |
| `guards` | Box the ring must enclose, the inner box |

## 4. Test instances

Each ring instance holds one lv NMOS finger inside a p+ ring on vss, with an n+ ring on vdd outside it. The finger's drain, gate and source are ports, because LVS drops a device that is shorted on every terminal and refuses a schematic that holds none. The vdd ring holds no device, and its schematic names vdd as a port only. The instances are listed below. The areas are from `signoff run signoff/primitives.toml` at commit 87bc0ca.

| Cell          | Finger W (um) | L (um) | Ring width (um) | Clearance (um) | Area (um2) |
|---------------|---------------|--------|-----------------|----------------|------------|
| guardring_w05 | 1.0           | 0.13   | 0.5             | 0.6            | 38.8       |
| guardring_w10 | 4.0           | 0.5    | 1.0             | 1.5            | 134.3      |

## 5. Guard-ring check

`checks/guard_ring.py`, run with `$PYTHON_EXE` (KLayout's Python), reads a built GDS and its manifest. It derives the taps from the layers that Magic writes: a p+ tap is Activ with pSD outside NWell, and an n+ tap is Activ inside NWell outside pSD. For each ring of the manifest, the tap of its type and Metal1 are each clipped to the ring's band (outer box minus inner box) and merged. A strap from the ring into the guarded box is cut off by the clipping, so it cannot close the hole. The ring counts one break when its tap or its Metal1 has no hole that encloses the guarded box. Pieces that touch only at a corner are kept apart, so a diagonal contact does not close a ring.

The check prints a line for each ring and then the figure `guard_ring_breaks = N`. It fails, with no figure, when the GDS or the manifest is missing or garbled, when the cell holds no p+ or n+ tap at all, when the manifest lists no ring, and when a listed ring has no tap of its type in its band. With `-netlist`, as in the sign-off benches, it also fails when a ring's net is not a port of the extracted cell, so the manifest and the signed-off netlist describe the same layout.

The check reads only the drawn layers, so its limits are listed here. It does not check that Metal1 lies over the tap or that contacts join them, so a side drawn with no contacts still counts as closed. The unit test guard_ring-1.8 draws that case and fails, and it is listed as a known miss. Any Metal1 in the band counts whatever its net, but a wire can close a gap only by touching the ring on both sides of it, which makes it part of the ring's net.

The unit tests draw their layouts at test time with the layers that Magic writes (`tests/cases/guard_ring/draw.py`) and run the check on each. Every break count below is known by construction of the drawn case, which is the second calculation of the figure. The cases are listed below.

| Tests               | Case                                                      | Expected |
|---------------------|-----------------------------------------------------------|----------|
| guard_ring-1.1      | Closed p+ ring                                            | 0 breaks |
| guard_ring-1.2 to 1.5 | One side left out, a gap in Metal1 alone, a gap in the tap alone, a tap gap of one 5 nm step | 1 break each |
| guard_ring-1.6, 1.7 | Guarded box larger than the hole, and 5 nm past the inner edge | 1 break each |
| guard_ring-1.8      | One side drawn without contacts                           | 1 break, a listed miss (the check gives 0) |
| guard_ring-2.1, 2.2 | Straps from the ring into the box, an n+ ring with no nSD | 0 breaks |
| guard_ring-2.3      | n+ ring that carries pSD                                  | fails, ring not found |
| guard_ring-3.1 to 3.3 | Two rings, the break in the first, in the second, in both | 1, 1 and 2 breaks |
| guard_ring-4.1 to 4.9 | No ring, missing or garbled GDS, missing or garbled manifest, fewer rings than listed, no rings key, cell not in the GDS, no Python with klayout | fails |
| guard_ring-5.1 to 5.9 | Garbled manifest entries, and a manifest with quotes and comments that must still be read | fails, or 0 breaks for 5.8 |
| guard_ring-6.1 to 6.6 | Extracted netlist with and without the ring's net as a port, without the cell, of comments only, missing | 0 breaks for 6.1, else fails |

## 6. Figures

Every primitive instance has a command bench that runs the check on its GDS, manifest and extracted netlist, and a row `guard_ring_breaks` of at most 0. In `signoff run signoff/primitives.toml` at commit 87bc0ca every one of the eight instances measured 0 breaks. The fault `ring_broken_prim` leaves the top bar out of the p+ ring of guardring_w05. The same run caught it on the row of guardring_w05 with 1 break, and the fault run's report shows the p+ ring's tap and Metal1 open and the n+ ring closed.
