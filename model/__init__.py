"""LEYRA models: the loop, its calibration search and the logic bench's vectors."""
