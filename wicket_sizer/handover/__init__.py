"""The hand-over views of the follower: its datasheet (datasheet.py); the LEF is written by Magic (layout/lef.py)."""
