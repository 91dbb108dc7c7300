def pytest_configure(config):
    config.addinivalue_line("markers", "slow: runs ngspice or another tool for real (seconds to a minute)")
