not a session
