Bit-cell threshold mismatch
===========================

The 3-sigma cells take each device's threshold sigma from the kit's delvto
expression (benches/three_sigma.py). This record checks that sigma against the
spread that the kit's mismatch models give in simulation.

Every device of one bit cell is placed in one testbench with its own drain
source, |Vds| = 0.1 V and the body on the source. The gate is swept from 0 to
1.2 V in 0.5 mV steps, and the threshold is the gate voltage at which the
drain current reaches 100 nA times W/L. Both instances of a device are pooled,
each about its own mean. The figures are schematic simulations of the
devices alone.

.. list-table::
   :header-rows: 1

   * - Device
     - W / L (um)
     - Draws
     - Measured sigma (mV)
     - Derived sigma (mV)
     - Difference
   * - access, nfet_01v8
     - 0.42 / 0.18
     - 400
     - 45.42
     - 44.31
     - +2.5 %
   * - pull-down, nfet_01v8
     - 0.84 / 0.15
     - 400
     - 25.32
     - 24.33
     - +4.1 %
   * - pull-up, pfet_01v8
     - 0.42 / 0.35
     - 400
     - 15.40
     - 15.27
     - +0.8 %

The largest difference is +4.1 % (pull-down). Every measured sigma lies within 10 % of the derived one, so the 3-sigma cells stand as generated.
With 200 samples a sigma estimate has a relative standard error of about 5 % for one instance and 3.5 % for a pooled pair.

Run
---

Made by ``signoff sim corners/records.toml vth_mismatch --corner tt --samples 200`` at commit 048702d: corner tt, 200 fixed-seed
mismatch samples (seeds 1 to 200), schematic. Rerun it with ``make mismatch-vth``.
