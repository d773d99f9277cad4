"""Design studies: the simulations behind sizing choices recorded in the cell
tables. Apart from the sign-off flow; each writes one report, run by
`zicel study NAME` (STUDIES: name -> (module, report))."""
STUDIES = {
    "sizing": ("zicel.studies.sizing", "reports/sizing.md"),
    "cma2xw": ("zicel.studies.cma2xw_report", "reports/cma_2xw.md"),
}
