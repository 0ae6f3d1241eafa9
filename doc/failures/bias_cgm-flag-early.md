# bias_cgm: BIAS_OK high before the bias runs

In the first cut BIAS_OK was the inverse of the start-up node, which a long PMOS pulls up and a copy of the core NMOS pulls down. On the 10 us supply ramp at tt, BIAS_OK followed VDD from 0.36 V on while no output current flowed until 5.5 us. Below about 0.5 V the weak pull-up is in subthreshold and loses to the leakage of the wide sense NMOS, so the start-up node reads "running" although nothing runs.

We now take the flag from a replica output: a cascoded copy at 0.5 uA against a sink of half that from the core NMOS gate. The replica only delivers once its cascode has headroom, which is when the real outputs deliver, so BIAS_OK rises at 5.8 us (tt), 7.3 us (slow) and 5.0 us (fast). The loaded IB_LL reaches half its final current 0.3 us later at tt and 0.05 us later at slow, the delay being its 300 fF of wire, and at fast it was there 1.5 us before. A sink made of a long NMOS with its gate at VDD was tried first and drew 0.5 uA, so the threshold current is now ratioed to the core instead.
