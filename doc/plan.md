# Parts not built yet, with the rules they must meet

The plan is architecture sections 1 to 15; this page adds the rules that the
cases of the second plan review (doc/design_review.rst) put on parts that are
not built yet. Each part has its row in `signoff/pending`.

| part | rule | source | pending row |
|---|---|---|---|
| shoot-through bench (drivers and HVTBUF references) | shoot-through of an edge = integral of each output device's channel conduction current (PSP `ids`, drain to source, no charge terms) from the input edge until Z settles; never the source-lead current; a no-overlap case must read near zero; the schematic-netlist second simulation uses the same definition | case 1 | project:bench:shoot_through |
| HVINVHT_X1, HVINVLT_X1 | DC-sweep bench on the extracted cells; binding rows threshold/VDD > 0.5 (HVINVHT_X1) and < 0.5 (HVINVLT_X1) at tt and ss | case 2 | project:bench:threshold |
