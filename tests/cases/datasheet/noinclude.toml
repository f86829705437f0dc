# tests/datasheet.test: includes a file that does not exist.
include = "tests/cases/datasheet/nowhere.toml"
