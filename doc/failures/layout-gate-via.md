# integ_lossless, integ_lossy: gate via against the drain strap

With the kit's gate via (viagate 100), the short switches (L 0.13 um) failed M2.b in signoff's DRC. The Metal2 pad of the gate via sits 0.105 um above the Metal2 straps of source and drain and only 0.055 um to the side, 0.12 um in all, against 0.21 um. The generator places the via right on the poly contact, which on a short device lies next to the diffusion contacts.

Gate contacts are now drawn with Metal1 only (viagate 0). The script extends the Metal1 0.45 um upwards and puts the via 0.3 um above the contact, clear of the straps, for every device so that all gates are wired alike.
