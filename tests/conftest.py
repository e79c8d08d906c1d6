"""Shared pytest configuration for evlas."""


def pytest_configure(config):
    config.addinivalue_line(
        "markers", "tools: needs Magic, Netgen, KLayout and the sky130A PDK (deselect: -m 'not tools')"
    )
    config.addinivalue_line(
        "markers", "sim: runs ngspice with the sky130A models (deselect: -m 'not sim')"
    )
