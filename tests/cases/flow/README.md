# Flow report cases (written here, by hand)

Small stand-ins for the stock OpenROAD flow's reports that
`meas/flow_report.py` reads, in the flow's folder layout under a work folder
(`good/`): the final SDC's clock, the final metrics (`6_report.json`), the
router's metrics (`5_2_route.json`) and its DRC report (empty when clean, as
the router writes it). `drc_two.rpt` holds two entries in the router's
format. `tests/test_flow_report.py` copies `good/` and breaks one file at a
time (missing, truncated, disagreeing), each of which must fail.
