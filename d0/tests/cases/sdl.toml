# Self-timed DCVS latches (SDL). The N-latch loads every N-section TADL bench.
[[cell]]
name = "SDL_N"
family = "sdl"
wn_um = 0.50
wp_um = 0.50

# The P-latch that loads every P-section (precharge-low) TADL bench: the dual
# NOR pair. Sizes as SDL_N (its series pair is the PMOS here).
[[cell]]
name = "SDL_P"
family = "sdl"
polarity = "p"
wn_um = 0.50
wp_um = 0.50
