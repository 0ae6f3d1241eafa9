# integ_lossy: an extra PMOS from the dummies of MS1, MS2

The first layout of integ_lossy failed LVS with 16 PMOS against 15 in the schematic. MS1 and MS2 are interdigitated with a dummy finger at each end, and the dummies had their gates on the supply (VDD) and both diffusions on the common source PT. A dummy is only dropped in LVS when all its terminals are on one net, and PT is not a supply, so the two dummies remained as one device from PT to PT with its gate on VDD.

The dummies of an interdigitated pair now have every terminal on the common source, which for the tails and bleeders is still VSS or VDD. With PT on its gate a dummy of MS1, MS2 stays off, and LVS matches.
