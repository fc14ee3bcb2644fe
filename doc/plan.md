# Rules for parts not built yet

The plan is the architecture. This page adds the rules that the second plan
review put on parts that do not exist yet. When you build one of them, meet
its rule here, remove its rows from `signoff/pending`, and take its row off
this page.

Every part that the second plan review ruled on is built now, so no rule
stands here. `doc/design_review.rst` gives the cases with the probe runs that
showed them, and the runs that now meet them.
