include = "tests/cases/specification/config.toml"
