# Rules for parts not built yet

The plan is the architecture. This page adds the rules that the second plan
review put on two parts that do not exist yet. When you build one of them,
meet its rule here and remove its rows from `signoff/pending`.

| part | rule | review | pending rows |
|---|---|---|---|
| shoot-through bench, for each driver and its HVTBUF reference | Shoot-through of an edge is the integral of each output device's channel conduction current (PSP `ids`, drain to source, no charge terms) from the input edge until Z settles, never the source-lead current. A no-overlap case must read near zero. The second simulation on the schematic netlist uses the same definition. | case 1 | project:bench:shoot_through, project:case:1 |
| HVINVHT_X1 and HVINVLT_X1 | A DC sweep of each extracted cell gives its switching threshold over VDD. The locked rows threshold_ht (above 0.5) and threshold_lt (below 0.5) hold it at tt and ss. | case 2 | hvcol:spec:threshold_ht*, hvcol:spec:threshold_lt*, project:case:2 |

`doc/design_review.rst` gives both cases with the probe runs that showed them.
