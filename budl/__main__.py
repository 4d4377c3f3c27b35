from budl.cli import main
main()
