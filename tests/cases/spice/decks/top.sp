* Deck for the dependency tests
.lib corner.lib typical
.INCLUDE 'cells.spice'
.inc local.inc
.control
.include never_opened.lib
.endc
.end
