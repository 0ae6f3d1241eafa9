# integ_lossless, integ_lossy: implant spacing at the kit's own tie ring

The first drawn devices were the kit's MOS generators with their own guard ring and without the bottom gate contact, so that source and drain straps could leave the device downwards. signoff's DRC (the kit's KLayout deck) then failed pSD.j (P+ of the ring 0.3 um from an NMOS gate) and pSD.i (P+ enclosure of a PMOS gate by 0.3 um) at the bottom edge of every device. The generator sizes its ring for a gate contact at both ends, and without the bottom one the ring comes up to the bare poly end.

The devices are now drawn without a ring, and each group of devices or resistor bars gets one ring of its own from the kit's sg13g2::guard_ring, 0.7 um out from the devices. Both rules pass, and the rings still keep every N+ area within a few um of a tie.
