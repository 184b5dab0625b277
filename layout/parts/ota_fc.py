from draw import *  # noqa: F401,F403


def draw(ly, top, lib):
    raise SystemExit("draw: ota_fc is not drawn yet")
