* Macro level for the levels tests
.include spice/core.spice
.include spice/second.spice
.include spice/trim_logic.spice
.subckt top a b
xcore a b core
xsecond a b second
.ends top
