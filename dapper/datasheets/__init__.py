# ==============================================================================
# dapper.datasheets  Cell datasheets
# ==============================================================================

GENERATOR = "dapper.datasheets"


class DatasheetError(RuntimeError):
    pass
