# Rules for parts not built yet

The plan is the architecture. This page adds the rules that the second plan
review put on parts that do not exist yet. When you build one of them, meet
its rule here, remove its rows from `signoff/pending`, and take its row off
this page.

| part | rule | review | pending rows |
|---|---|---|---|
| shoot-through bench, for each driver and its HVTBUF reference | Shoot-through of an edge is the integral of each output device's channel conduction current (PSP `ids`, drain to source, no charge terms) from the input edge until Z settles, never the source-lead current. A no-overlap case must read near zero. The second simulation on the schematic netlist uses the same definition. | case 1 | project:bench:shoot_through, project:case:1 |

`doc/design_review.rst` gives the cases with the probe runs that showed them.
