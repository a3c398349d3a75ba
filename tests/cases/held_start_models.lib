* An empty model section for the held-start deck tests, which render the deck but never run it.
.lib mos_tt
.endl mos_tt
