import pytest

# WORKER SCOPES
# The second simulations of sequential_reference and three_state_reference are kept for the session,
# and two modules ask for the same points, so each pair is sent to one pytest-xdist worker.
SHARED = {
    "tests/test_sequential_reference.py": "tests/test_sequential.py",
    "tests/test_three_state_reference.py": "tests/test_three_state.py",
}


@pytest.hookimpl(optionalhook=True)
def pytest_xdist_make_scheduler(config, log):
    if config.getvalue("dist") != "loadfile":
        return None
    from xdist.scheduler import LoadFileScheduling

    class SharedReferenceScheduling(LoadFileScheduling):
        def _split_scope(self, nodeid):
            module = super()._split_scope(nodeid)
            return SHARED.get(module, module)

    return SharedReferenceScheduling(config, log)
