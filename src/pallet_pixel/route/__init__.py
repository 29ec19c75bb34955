"""Manhattan router on li1, met1 and met2 over one track grid."""

from .grid import HALF, LAYERS, PITCH, WIDTH
from .router import Net, RouteError, obstacles_of, offset_to_tracks, place, route, track_points

__all__ = ["HALF", "LAYERS", "PITCH", "WIDTH", "Net", "RouteError", "obstacles_of", "offset_to_tracks",
           "place", "route", "track_points"]
