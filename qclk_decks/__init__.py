"""The ngspice decks and block simulations that the benches (benches/) and the studies (studies/)
share: the corner's deck pieces, sources and loads (decks), the output path's deck and session
(outpath), bench det's detector deck and its balance measurement (detdeck), the loop model's
block simulations (blockparams), the jitter estimate (jitter), and the loop's start voltages,
pump codes and band bisection (loop_codes). Nothing here is a bench: signoff runs none of these
files, and none of them imports a bench or a study.
"""
