# model bench: operating points of the integrator fit

Every analysis of fit_integrators.sp solved its operating point from a cold start, which took the extracted integrators 600 to 1000 Newton iterations and gmin stepping each time, six times a run. The bench now solves the operating point once in a run of its own, with noopiter, and hands every node to the deck as a nodeset. The AC runs then need five iterations each. The VCTL sweeps run down from the supply, where the nodesets hold, because a sweep that started at 0 V needed 700 iterations for its first point.

At tt the first point of each steering sweep still took more than the default 100 iterations from the nodesets, fell back to gmin stepping and cost 1600 to 2200 iterations a sweep. With itl1=300 and itl2=200 the sweeps converge without it, at 770 to 990 iterations for 265 points.
