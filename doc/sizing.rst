Sizing
======

``kulmo/sizing.py`` sizes the analog core by hand at every corner and sets
each figure beside the value that ngspice finds on the schematic of core4.
The device sizes are read from ``blocks/frontend4/core4.spice`` and the
device parameters from the kit's model files, so a change of either shows in
the next run of ``make sizing``, which writes the tables below into
``doc/sizing_tables.rst``.

Device parameters
-----------------

The hand equations take their parameters from the BSIM4 models that ngspice
runs, under ``$PDK_ROOT/sky130A/libs.tech/combined/continuous``. Each device
falls in the bin of ``models_fet.spice`` whose lmin ≤ L < lmax and
wmin ≤ W < wmax (nshort_model for nfet_01v8, pshort_model for pfet_01v8), and
every parameter P of that bin is taken as P + lP/L + wP/W + pP/(L W) with the
effective L and W in metres. The process corner enters through
``parameters_fet_tt.spice``, ``_ss`` or ``_ff`` (delvto from the device's
subcircuit, and the poly and active biases in lint and wint), with
``models_global.spice`` for the rest. The MIM unit is sw_cap_mim_ca
(w + dw)(l + dw) from ``models_capacitors.spice`` and
``parameters_cap_nom.spice``, 167.4 fF for a 9 × 9 µm unit.

Equations
---------

The threshold of a device with its source V_SB above its body is

  V_T = \|vth0 + delvto\| + kt1 (T/T_nom − 1)
  + sqrt(1 + lpeb/L) k1 (sqrt(φ_s + V_SB) − sqrt(φ_s)) + k2 V_SB
  + k1 (sqrt(1 + lpe0/L) − 1) sqrt(φ_s) − θ (V_bi − φ_s)

with φ_s = 0.4 V + v_t ln(ndep/n_i) and V_bi = v_t ln(ndep nsd/n_i²) at
T_nom, and the short-channel roll-off θ = dvt0 / (2 (cosh(dvt1 L/l_t) − 1)),
l_t = sqrt(ε_si toxe X_dep / ε_ox) (1 − dvt2 V_SB). Of the devices in these
equations only the 0.15 µm reset pfet has a roll-off term, which lowers its
threshold from 1.06 V to 0.81 V at tt 27 °C.

The mobility is u0 (T/T_nom)^ute / (1 + ua E + ub E²) with
E = (V_ov + 2 V_T)/toxe, and ua and ub carry their ua1 and ub1 temperature
terms. A saturated device carries

  I = µ C_ox (W/L) V_ov² / (2 A (1 + V_ov / (E_sat L)))

with the bulk-charge factor A = 1 + dV_T/dV_SB and E_sat = 2 v_sat/µ, where
v_sat = vsat − at (T/T_nom − 1). gm is dI/dV_ov and gmb is the fall of I as
the source rises with the gate held. A device in triode at zero drain-source
voltage is 1 / (µ C_ox (W/L) V_ov) in series with its access resistance
(rdswmin + rdsw / (1 + prwg V_ov)) / W^wr and its diffusions rsh (nrd + nrs).

The core's currents follow from iref = 20 µA and the mirror ratios of the
schematic. The 40 µA leg feeds the tail reference 30/16 × 40 µA = 75 µA, and
each tail copies 8 times its half of it, 300 µA. The replica takes 40 µA, half
of which returns through each tail, so I0 = 280 µA a side, and the common-mode
sources return 15/16 × 40 µA, so α = 0.134. The pair's source voltage V_S solves
V_S = 1.2 V − V_T(V_S) − V_ov(I0). The replica and R_S both have their sources
at V_S, and R_S is twice the triode resistance of one half at the overdrive
V_T,replica + V_ov,replica − V_T,half.

  Gm = 2 gm / (2 + (gm + gmb) R_S),   G = Gm T_I / (C_I + C_L)

with T_I = 1 ns, C_I = 1004.7 fF and C_L = 50 fF. The standing current per side
is (1 − α) I0, already net of the replica's current, and the peak signal
current is Gm v_id / 2 at v_id = 0.2 V. The common-mode drop in a window is
the standing current times T_I / (C_I + C_L), and the reset time constant is
the reset pfet's triode resistance at V_SG = vdd times C_I + C_L.

Simulated values
----------------

The sizing bench (``benches/sizing.sp``) runs two copies of core4. One has
channel 1's path on and its outputs held at 1.65 V, and its operating point
gives gm, gmb and the currents by device name, R_S as the two halves'
1/gds in series, and Gm from the same formula. The other integrates a
100 mV differential DC input in channel 1 once a frame, from s2b falling at
8 ns to s2 falling at 9 ns, and gives the gain from the output read at 10 ns,
the common-mode drop from 8 ns to 10 ns, and the reset time constant from the
output's last tenfold approach to vdd (20 mV to 2 mV). ``signoff sim`` runs
it at the nine corners from ``signoff/sizing.toml``, and no row of the
specification uses it.

Results
-------

Every ratio of simulated over hand lies between 0.81 and 1.30 at every corner
in the run below, so no row is marked outside 0.5 to 2. The simulated R_S is
11 to 14 % over the hand figure at every corner, and the simulated gm·R_S 15 to
29 % over it. The hand figures take C_I and the reset pfet at tt, while the
ss corners run the kit's high capacitor model (C_I about 11 % larger) and the
ff corners its low one. The simulated gain and common-mode drop therefore lie
6 to 14 % under the hand figures at ss and 3 to 13 % over them at ff, and
within 9 % at tt. The simulated reset time constant is 11 % over the hand
figure at tt, 25 % over at ss and 2 % under at ff. Besides the capacitor
corner, the hand figure leaves out the reset pfet's drain junction and the
branch node that hangs on the output through the level-2 switch in this
bench.

The standing current stays at least 2.40 times the peak signal current
(ff −40 °C, simulated), against the rule of 2 of design review finding 1.
The bias current that returns through the tails is already out of the
standing current, as review case S5 asks, because the tails sink I0 plus half
the replica's current.

Linearity sweep
---------------

The sweep resizes core4 and runs the fft bench at tt 27 °C, tt −40 °C and
ff −40 °C. α is set by the number of 1 µm / 1 µm units of each common-mode
source (8, 15, 30 and 60 units for α = 0.071, 0.134, 0.268 and 0.536) and R_S by
the width of its halves (3, 4 and 5 µm). The third harmonic is the largest
spur in every run.

Each variant is a copy of core4.spice with the two sizes changed, written into
``build/sizing/`` with a configuration of its own, and run with ``signoff sim``
on the fft deck of core4 with ideal phases (``benches/frontend_deck.py fft
--core4``), so that the sweep sees the core alone. α and R_S are sizes of the schematic, not
parameters of the deck, and ``signoff sim --at`` cannot set a parameter that
the deck defines itself, because signoff writes the ``--at`` value ahead of
the deck's own ``.param`` line and ngspice keeps the last definition.

At ff −40 °C, the worst corner, α = 0.071, 0.134 and 0.268 give 55.1, 55.0
and 53.7 dBc, and α = 0.536 gives 43.3 dBc with the standing current only
1.15 times the peak signal current by hand. This is the failure of finding 1,
where α = 0.5 left the low side's switches starved at the sine peak. α = 0.134
is kept. A lower α gains 0.1 dB while the larger standing current lowers the
outputs and the headroom of the level-2 switches, and α = 0.268 costs 1.3 dB
and leaves the standing-current ratio at 1.82 by hand.

Halves of 3, 4 and 5 µm give 55.4, 55.0 and 54.2 dBc at ff −40 °C. The 4 µm
halves are kept. The 5 µm halves leave the standing-current ratio at 1.88 by
hand, under the rule, and the 3 µm halves gain 0.4 dB for a lower Gm, which
lowers the signal against the noise of the pair, tails and reset.

The hand α and standing current take the tails from the tail reference of
review case U2 at its mirror ratios, 300 µA a tail against 315 µA simulated,
so the hand standing-current ratios lie about 10 % under the simulated ones.
The tables are from ``make sizing`` at commit 93c729c.

.. include:: sizing_tables.rst
