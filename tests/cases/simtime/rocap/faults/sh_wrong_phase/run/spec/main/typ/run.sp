* main at typ
