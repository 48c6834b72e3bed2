"""gm/Id tables of the sky130 1.8 V transistors."""

from hone.devices.sweep import (DEVICES, FORMAT, LENGTHS_UM, VDS, VDS_VALUES, VGS_START, VGS_STEP, WIDTH_UM,
                                characterise, default_jobs, drain_voltages, table_path)
from hone.devices.table import OperatingPoint, Table, TableError, load_table

__all__ = ["DEVICES", "FORMAT", "LENGTHS_UM", "VDS", "VDS_VALUES", "VGS_START", "VGS_STEP", "WIDTH_UM",
           "OperatingPoint", "Table", "TableError", "characterise", "default_jobs", "drain_voltages",
           "load_table", "table_path"]
