from sentry import bands, spice, waves
