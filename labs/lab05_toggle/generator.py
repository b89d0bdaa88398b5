from forge.dynamic import toggle as build  # noqa: F401
