# Before the global-routing stage's pin access: Via1_YY as Via1's default (its Metal2 pad runs along
# Metal2's vertical tracks, its Metal1 pad along the cells' upright pin shapes), so that access vias
# on neighbouring sites leave the Metal2 spacing between them.
detailed_route_set_default_via Via1_YY
