Cases from the second review of the plan
========================================

Each case that held for the plan, in short, with the shortest run that shows
it and what the plan now says. Runs: ``make study-cases`` (decks in
``benches/studies/``, on the netlist that ``signoff extract signoff/hvcol.toml``
writes, kit models, one ngspice process per run).

Case 1: source-lead charge is not shoot-through
-----------------------------------------------

Held. When Z (here Y of HVINV_X1) rises, the NMOS gate falls and its channel
and overlap charge leave through the source lead, opposite to shoot-through;
the drain junction charge of the rising output returns through the bulk, which
is the same VSS lead. A source-lead integral therefore reads a large charge of
the wrong sign and hides the real conduction.

Shortest run: HVINV_X1, A falling 3.3 V to 0 V in 0.1 ns, 10 fF load, charge
from 1 ns to 3 ns (``benches/studies/case1_source_lead.sp``):

====== ============================== ============================
corner source-lead charge, shoot-      channel charge, PSP ``ids``
       through sense (fC)              drain to source (fC)
====== ============================== ============================
tt     -4.90                           +1.92
ss     -3.94                           +1.38
====== ============================== ============================

Plan now: shoot-through is the integral of each output device's channel
conduction current (the model's drain-source current, no charge terms; in
ngspice ``@n.<instance>.nsg13_hv_nmos[ids]`` of the OSDI PSP device, as the
run above reads it), from the input edge until Z settles, checked against a
no-overlap case that must read near zero. The second simulation on the
schematic netlist uses the same definition. Part not built yet: row
``project:case:1`` and ``project:bench:shoot_through`` in ``signoff/pending``;
the rule stands in ``doc/plan.md``.

Case 2: no row measures the skewed inverters' thresholds
--------------------------------------------------------

Held for the plan: LVS, logic and Liberty all pass a skewed inverter whose
threshold is on the wrong side of VDD/2, and the shoot-through and order
benches test the drivers' own pre-drive devices, not these library cells.

Shortest run (the skewed cells are not built; the DC-sweep bench is tried on
HVINV_X1, ``benches/studies/threshold_inv.sp``): threshold where Y = A.

====== ============ ================
corner VDD (V)      threshold / VDD
====== ============ ================
tt     3.3          0.452
ss     3.0          0.468
====== ============ ================

So an ordinary Wp/Wn = 2 thick-oxide inverter already sits below VDD/2, and
moves with the corner: the side of VDD/2 has to be measured per cell and
corner, not assumed from the sizes. Plan now: a DC-sweep bench on both
extracted skewed cells with binding rows threshold/VDD > 0.5 for HVINVHT_X1
and < 0.5 for HVINVLT_X1 at tt and ss. Part not built yet: rows
``project:case:2`` and ``project:bench:threshold``; the rule stands in
``doc/plan.md``.
