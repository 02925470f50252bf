# Self-timed DCVS latches (SDL). The N-latch loads every N-section TADL bench.
[[cell]]
name = "SDL_N"
family = "sdl"
wn_um = 0.50
wp_um = 0.50
