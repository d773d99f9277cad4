"""Design studies: the simulations behind sizing choices recorded in the cell
tables. Apart from the sign-off flow; each writes one report, run by
`zicel study NAME` (STUDIES: name -> (module, report))."""
STUDIES = {
    "sizing": ("zicel.studies.sizing", "reports/sizing.md"),
    "cma2xw": ("zicel.studies.cma2xw_report", "reports/cma_2xw.md"),
    "c4": ("zicel.studies.c4_report", "reports/c4.md"),
    "datapath": ("zicel.studies.datapath", "reports/datapath.md"),
    "drives": ("zicel.studies.drives", "reports/drives.md"),
}
